Level shifter delay into the trim DAC's largest steering pair
.param period=40n

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u
Xbias vcc 0 iref nbias bias

* logic edge through the bridge's 100 ps edges and a 100 ohm wire
Vin insrc 0 pulse(0 {vlogic} 10n 100p 100p {period/2-100p} {period})
Rin insrc in 100
Cwire in 0 10f

Xdut vcc vlogic 0 in b6 b6n level_up

* load: both DACs with their common MSB steered by the shifter, other bits held low
Vbase vbase 0 {vdd-1.3}
Rbasep vbase base_p 25
Rbasen vbase base_n 25
Xdaca vcc 0 nbias base_p base_n base_p base_n 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc b6 b6n
+ 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc trim_dac
Xdacb vcc 0 nbias base_p base_n base_n base_p 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc b6 b6n
+ 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc 0 vcc trim_dac

.control
option method=gear
tran 20p 90n 0 50p
meas tran logic_level avg v(vlogic) from=0 to=5n
meas tran supply avg v(vcc) from=0 to=5n
let in_half = logic_level / 2
let out_half = supply / 2
meas tran in_rise when v(in)=$&in_half rise=2
meas tran in_fall when v(in)=$&in_half fall=2
meas tran out_rise when v(b6)=$&out_half rise=2
meas tran out_fall when v(b6)=$&out_half fall=2
meas tran outb_rise when v(b6n)=$&out_half rise=2
meas tran outb_fall when v(b6n)=$&out_half fall=2
meas tran out_low max v(b6) from=45n to=50n
meas tran out_high min v(b6) from=65n to=70n
let delays = vector(4)
let delays[0] = out_rise - in_rise
let delays[1] = out_fall - in_fall
let delays[2] = outb_fall - in_rise
let delays[3] = outb_rise - in_fall
let delay_ns = vecmax(delays) * 1e9
let rise_ns = delays[0] * 1e9
let fall_ns = delays[1] * 1e9
let swing_v = out_high - out_low
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "swing_v = $&swing_v"
.endc
.end
