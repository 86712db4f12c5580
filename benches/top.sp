Whole circuit: power-up, self-trim and four-quadrant product
.include blocks/apace_quad.spice
.include blocks/apace_quad_system.spice
.param fs=0.2 point=0.16

* supplies and reference ramp up from zero
Vcc vcc 0 pwl(0 0 100n {vdd})
Vlogic vlogic 0 pwl(0 0 100n {vlogic})
Iref vcc iref pwl(0 0 100n 50u)

* 50 MHz clock and reset, 200 ps edges, 50 ohm source
* The clock starts 95 ns before reset release, as in the cal bench.
Vclk clk_src 0 pulse(0 {vlogic} 605n 200p 200p 9.8n 20n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 700n 0 700.2n {vlogic})
Rrst rst_src rst_n 50

* X: +FS while trimming, then the quadrant points
Vxd xd 0 pwl(0 {fs} 1480n {fs} 1481n {point} 1560n {point} 1561n {-point} 1640n {-point} 1641n 0)
* Y: quiet while trimming, then the quadrant points
Vyd yd 0 pwl(0 0 1480n 0 1481n {point} 1520n {point} 1521n {-point} 1560n {-point}
+ 1561n {point} 1600n {point} 1601n {-point} 1640n {-point} 1641n 0)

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
* KLU, as in the cal bench
option method=gear klu
set wr_singlescale
set wr_vecnames
option numdgt=7
* Let the step grow to 500 ps between edges, because the step count sets the
* CPU time and the quadrant points are flat levels.
* Start from rest (uic): every supply is 0 V at t = 0, which is the true
* operating point, and ngspice's own search for it fails on the extracted core.
tran 100p 1680n 0 500p uic
wrdata top_wave.txt v(outp) v(outn) v(done) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.cal) v(xdut.xcal) v(xdut.strobe) v(xdut.comp)
let vout = v(outp) - v(outn)
let vx = v(xp) - v(xn)
let vy = v(yp) - v(yn)
meas tran logic_level avg v(vlogic) from=650n to=700n
let half = logic_level / 2
meas tran done_at when v(done)=$&half rise=1
let trim_ns = (done_at - 700.1e-9) * 1e9
echo "trim_ns = $&trim_ns"

meas tran out1 avg vout from=1508n to=1518n
meas tran out2 avg vout from=1548n to=1558n
meas tran out3 avg vout from=1588n to=1598n
meas tran out4 avg vout from=1628n to=1638n
meas tran out5 avg vout from=1668n to=1678n
meas tran x1 avg vx from=1508n to=1518n
meas tran x2 avg vx from=1548n to=1558n
meas tran x3 avg vx from=1588n to=1598n
meas tran x4 avg vx from=1628n to=1638n
meas tran x5 avg vx from=1668n to=1678n
meas tran y1 avg vy from=1508n to=1518n
meas tran y2 avg vy from=1548n to=1558n
meas tran y3 avg vy from=1588n to=1598n
meas tran y4 avg vy from=1628n to=1638n
meas tran y5 avg vy from=1668n to=1678n

let error = abs(vector(5))
let error[0] = abs(out1 - x1 * y1 / 0.2)
let error[1] = abs(out2 - x2 * y2 / 0.2)
let error[2] = abs(out3 - x3 * y3 / 0.2)
let error[3] = abs(out4 - x4 * y4 / 0.2)
let error[4] = abs(out5 - x5 * y5 / 0.2)
let quadrant_error_pct = vecmax(error) / 0.2 * 100
let product_pp_mv = out1 * 1000
let product_pn_mv = out2 * 1000
let product_np_mv = out3 * 1000
let product_nn_mv = out4 * 1000
let product_zero_mv = out5 * 1000
echo "product_pp_mv = $&product_pp_mv"
echo "product_pn_mv = $&product_pn_mv"
echo "product_np_mv = $&product_np_mv"
echo "product_nn_mv = $&product_nn_mv"
echo "product_zero_mv = $&product_zero_mv"
echo "quadrant_error_pct = $&quadrant_error_pct"
.endc
.end
