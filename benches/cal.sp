Self-trim, offset before and after, and Y feedthrough at X = 0
.include blocks/apace_quad.spice
.include blocks/apace_quad_system.spice
.param fs=0.2 ftone=100e6

* supplies and reference ramp up from zero
Vcc vcc 0 pwl(0 0 100n {vdd})
Vlogic vlogic 0 pwl(0 0 100n {vlogic})
Iref vcc iref pwl(0 0 100n 50u)

* 50 MHz clock and reset, 200 ps edges, 50 ohm source
Vclk clk_src 0 pulse(0 {vlogic} 5n 200p 200p 9.8n 20n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 700n 0 700.2n {vlogic})
Rrst rst_src rst_n 50

* X at +FS through the trim and the first tone, then 0
Vxd xd 0 pwl(0 {fs} 1200n {fs} 1201n 0)
* Y quiet through the trim, then 400 mVppd at 100 MHz from 1130 ns
Vyd yd 0 dc 0 sin(0 {fs} {ftone} 1130n)

* balanced drives, 50 ohm per side
Bxp xsp 0 v = v(vcc) - 1.6 + v(xd)/2
Bxn xsn 0 v = v(vcc) - 1.6 - v(xd)/2
Byp ysp 0 v = v(vcc) - 1.2 + v(yd)/2
Byn ysn 0 v = v(vcc) - 1.2 - v(yd)/2
Rxp xsp xp 50
Rxn xsn xn 50
Ryp ysp yp 50
Ryn ysn yn 50

Xdut vcc 0 vlogic iref yp yn xp xn outp outn clk rst_n done apace_quad_system
Cloadp outp 0 100f
Cloadn outn 0 100f
Cdone done 0 5f

.control
option method=gear
set wr_singlescale
set wr_vecnames
option numdgt=7
* Cap the step at 200 ps, 50 points per period of the 100 MHz tone.
tran 100p 1290n 0 200p
wrdata cal_wave.txt v(outp) v(outn)
let vout = v(outp) - v(outn)
let vx = v(xp) - v(xn)
let vy = v(yp) - v(yn)
meas tran logic_level avg v(vlogic) from=650n to=700n
let half = logic_level / 2
meas tran done_at when v(done)=$&half rise=1
let trim_ns = (done_at - 700.1e-9) * 1e9
meas tran before avg vout from=670n to=698n
meas tran after avg vout from=1100n to=1120n
let offset_before_mv = abs(before) * 1000
let offset_mv = abs(after) * 1000
echo "trim_ns = $&trim_ns"
echo "offset_before_mv = $&offset_before_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
