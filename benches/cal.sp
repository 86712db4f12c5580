Self-trim, offset before and after, and Y feedthrough at X = 0
.include blocks/apace_quad.spice
.include blocks/apace_quad_system.spice
.param fs=0.2 ftone=100e6

* supplies and reference ramp up from zero
Vcc vcc 0 pwl(0 0 100n {vdd})
Vlogic vlogic 0 pwl(0 0 100n {vlogic})
Iref vcc iref pwl(0 0 100n 50u)

* 50 MHz clock and reset, 200 ps edges, 50 ohm source
* The clock starts 95 ns before reset release, in the phase it would have had
* from 5 ns: the controller's reset is asynchronous and needs no edge while
* held, and edges through the power-up would only lengthen the run.
Vclk clk_src 0 pulse(0 {vlogic} 605n 200p 200p 9.8n 20n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 700n 0 700.2n {vlogic})
Rrst rst_src rst_n 50

* X at +FS through the trim, then 0 and -FS with Y quiet, then +FS and 0
* again under the tone
Vxd xd 0 pwl(0 {fs} 1470n {fs} 1471n 0 1495n 0 1496n {-fs} 1520n {-fs} 1521n {fs}
+ 1580n {fs} 1581n 0)
* Y quiet through the trim, then 400 mVppd at 100 MHz from 1520 ns
Vyd yd 0 dc 0 sin(0 {fs} {ftone} 1520n)

* balanced drives, 50 ohm per side
Bxp xsp 0 v = v(vcc) - 1.6 + v(xd)/2
Bxn xsn 0 v = v(vcc) - 1.6 - v(xd)/2
Byp ysp 0 v = v(vcc) - 1.3 + v(yd)/2
Byn ysn 0 v = v(vcc) - 1.3 - v(yd)/2
Rxp xsp xp 50
Rxn xsn xn 50
Ryp ysp yp 50
Ryn ysn yn 50

Xdut vcc 0 vlogic iref yp yn xp xn outp outn clk rst_n done apace_quad_system
Cloadp outp 0 100f
Cloadn outn 0 100f
Cdone done 0 5f

.control
* KLU, because it solves this deck faster with the same figures.
option method=gear klu
set wr_singlescale
set wr_vecnames
option numdgt=7
* Cap the step at 500 ps, 20 points per period of the 100 MHz tone, and let
* the truncation-error control add points where the tone needs them.
* Start from rest (uic): every supply is 0 V at t = 0, which is the true
* operating point, and ngspice's own search for it fails on the extracted core.
tran 100p 1671n 0 500p uic
wrdata cal_wave.txt v(outp) v(outn)
let vout = v(outp) - v(outn)
meas tran logic_level avg v(vlogic) from=650n to=700n
let half = logic_level / 2
meas tran done_at when v(done)=$&half rise=1
meas tran exit_at when v(xdut.cal)=$&half fall=1
let trim_ns = (done_at - 700.1e-9) * 1e9

* offsets before and after the trim, and at X = 0 and -FS after it
meas tran before avg vout from=670n to=698n
meas tran after avg vout from=1455n to=1470n
meas tran at_x0 avg vout from=1485n to=1495n
meas tran at_xneg avg vout from=1510n to=1520n
let offset_before_mv = abs(before) * 1000
let offset_mv = abs(after) * 1000
let offset_x0_mv = abs(at_x0) * 1000
let offset_xneg_mv = abs(at_xneg) * 1000

* step at cal exit, against the trimmed output, and its settling from the
* fall of cal
* Each sample outside the 1 mV band carries its own time, and every other one
* the exit time, so the largest is the last time outside the band.
let deviation = abs(vout - after)
let outside = (deviation gt 1e-3) * time + (deviation le 1e-3) * exit_at
let glitch_from = exit_at - 2e-9
meas tran glitch max deviation from=$&glitch_from to=1468n
meas tran last_outside max outside from=$&glitch_from to=1468n
let glitch_mv = glitch * 1000
let settle_ns = (last_outside - exit_at) * 1e9
let exit_lead_ns = (done_at - exit_at) * 1e9

echo "trim_ns = $&trim_ns"
echo "offset_before_mv = $&offset_before_mv"
echo "offset_mv = $&offset_mv"
echo "offset_x0_mv = $&offset_x0_mv"
echo "offset_xneg_mv = $&offset_xneg_mv"
echo "exit_lead_ns = $&exit_lead_ns"
echo "glitch_mv = $&glitch_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
