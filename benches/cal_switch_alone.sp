Cal switch alone, series gate resistance after a calibration pulse
.param ydrop=1.25 ibase=4.3u cbase=60f

* supply
Vcc vcc 0 {vdd}

* Y drive at the window's upper edge, 50 ohm per side
Vycm ys 0 {vdd-ydrop}
Ryp ys yp 50
Ryn ys yn 50

* Y pair bases: the largest base current (slow, 95 C) and the base capacitance
Vmeterp ycp basep 0
Vmetern ycn basen 0
Ibasep basep 0 {ibase}
Ibasen basen 0 {ibase}
Cbasep ycp 0 {cbase}
Cbasen ycn 0 {cbase}

* cal high from 5 ns to 25 ns, complementary vcc-level drives with 200 ps edges
Vcal calsrc 0 pulse(0 {vdd} 5n 200p 200p 19.8n 100n)
Vcalb calbsrc 0 pulse({vdd} 0 5n 200p 200p 19.8n 100n)
Rcal calsrc cal 100
Rcalb calbsrc calb 100

Xdut vcc 0 yp yn ycp ycn cal calb cal_switch

.control
option method=gear
tran 10p 50n 0 50p

* Take each gate's resistance from the drop of the base current.
let shunt = v(yn) - v(ycp)
let gate_p = v(yp) - v(ycp)
let gate_n = v(yn) - v(ycn)
meas tran drop_shunt avg shunt from=22n to=24n
meas tran drop_p avg gate_p from=46n to=49n
meas tran drop_n avg gate_n from=46n to=49n
meas tran base_current avg i(vmeterp) from=46n to=49n
let shunt_ohm = drop_shunt / base_current
let series_p = drop_p / base_current
let series_n = drop_n / base_current
let cal_switch_ohm = (series_p + series_n + abs(series_p - series_n)) / 2

* largest difference between the bases after cal falls
let split = v(ycp) - v(ycn)
meas tran split_high max split from=25n to=35n
meas tran split_low min split from=25n to=35n
let exit_split_mv = (split_high - split_low) * 1000

echo "shunt_ohm = $&shunt_ohm"
echo "cal_switch_ohm = $&cal_switch_ohm"
echo "exit_split_mv = $&exit_split_mv"
.endc
.end
