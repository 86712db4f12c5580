Self-trim with a live four-level signal on Y
.include blocks/apace_quad.spice
.include blocks/apace_quad_system.spice
.param fs=0.2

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

* X at +FS throughout
Vxd xd 0 dc {fs}

* Y: quiet through power-up, four levels over the full-scale range from
* 100 ns before reset release until after done, then quiet
* Two square waves of unrelated periods give the four levels at times that
* bear no relation to the strobe. They start at 600 ns, so their edges do not
* slow the power-up, which this row does not judge.
Vmsb msb 0 pulse(0 1 600n 100p 100p 6.55n 13.3n)
Vlsb lsb 0 pulse(0 1 600n 100p 100p 2.25n 4.7n)
Vgate gate 0 pwl(0 0 600n 0 600.1n 1 1460n 1 1461n 0)
Byd yd 0 v = v(gate) * {fs} * ((4 * v(msb) + 2 * v(lsb)) / 3 - 1)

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
* Let the step grow to 500 ps between edges, because only the settled offset is read.
* Start from rest (uic): every supply is 0 V at t = 0, which is the true
* operating point, and ngspice's own search for it fails on the extracted core.
tran 100p 1520n 0 500p uic
let vout = v(outp) - v(outn)
meas tran logic_level avg v(vlogic) from=650n to=700n
let half = logic_level / 2
meas tran done_at when v(done)=$&half rise=1
let trim_ns = (done_at - 700.1e-9) * 1e9
meas tran drive_pp pp v(yd) from=800n to=900n
meas tran after avg vout from=1490n to=1520n
let drive_mvpp = drive_pp * 1000
let offset_mv = abs(after) * 1000
echo "trim_ns = $&trim_ns"
echo "drive_mvpp = $&drive_mvpp"
echo "offset_mv = $&offset_mv"
.endc
.end
