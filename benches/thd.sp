THD at 100 MHz after the self-trim, 400 mVppd on Y, X at +FS
.include blocks/apace_quad.spice
.include blocks/apace_quad_system.spice
.param fs=0.2 ftone=100e6
* X after the trim; the default holds it at +FS throughout
.param x_after={fs}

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

* X at +FS through the trim, then at x_after while done is high
* It follows done's edge, so X cannot move before the trim has ended.
Bxd xd 0 v = {fs} + ({x_after} - {fs}) * min(max(v(done) / {vlogic}, 0), 1)
* Y quiet through the trim, then 400 mVppd at 100 MHz from 1460 ns
Vyd yd 0 dc 0 sin(0 {fs} {ftone} 1460n)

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

* step clock under the tone
* Its corners are breakpoints 100 ps apart, so the tone is sampled finely
* enough for the harmonics while the trim before it runs with steps up to
* 500 ps. It drives nothing.
Vstep step 0 pulse(0 1 1460n 100p 100p 100p 400p)
Rstep step 0 1k

.control
* KLU, as in the cal bench
option method=gear klu
set wr_singlescale
set wr_vecnames
option numdgt=9
* Start from rest (uic): every supply is 0 V at t = 0, which is the true
* operating point, and ngspice's own search for it fails on the extracted core.
tran 100p 1531n 0 500p uic
wrdata thd_wave.txt v(outp) v(outn)
meas tran logic_level avg v(vlogic) from=650n to=700n
let half = logic_level / 2
meas tran done_at when v(done)=$&half rise=1
let trim_ns = (done_at - 700.1e-9) * 1e9
echo "trim_ns = $&trim_ns"
.endc
.end
