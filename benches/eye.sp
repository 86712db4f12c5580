PAM4 eye after the self-trim, X at +FS
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/apace_quad.spice
.include @SYSTEM@
.param fs=0.2

* supplies and reference ramp up from zero
Vcc vcc 0 pwl(0 0 100n {vdd})
Vlogic vlogic 0 pwl(0 0 100n {vlogic})
Iref vcc iref pwl(0 0 100n 50u)

* 50 MHz clock and reset, 200 ps edges, 50 ohm source
Vclk clk_src 0 pulse(0 {vlogic} 605n 200p 200p 9.8n 20n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 700n 0 700.2n {vlogic})
Rrst rst_src rst_n 50

* X at +FS throughout
Vxd xd 0 dc {fs}
* Y quiet through the trim, then the PAM4 symbols from @START@
Vyd yd 0 pwl(0 0
@DRIVE@)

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

* step clock under the symbols
* Its corners are breakpoints @GRID@ s apart, so the eye is read from fine
* steps while the trim before it runs with steps up to 500 ps. It drives nothing.
Vstep step 0 pulse(0 1 @START@ @GRID@ @GRID@ @GRID@ @PERIOD@)
Rstep step 0 1k

.control
option method=gear klu
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(outp) v(outn) v(done) v(vlogic) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5)
+ v(xdut.c6) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6)
* Start from rest (uic): every supply is 0 V at t = 0, which is the true
* operating point, and ngspice's own search for it fails on the extracted core.
tran 100p @STOP@ 0 500p uic
wrdata eye_wave.txt v(outp) v(outn)
meas tran logic_level avg v(vlogic) from=650n to=700n
let half = logic_level / 2
meas tran done_at when v(done)=$&half rise=1
let trim_ns = (done_at - 700.1e-9) * 1e9
echo "trim_ns = $&trim_ns"

* both trim codes at the first symbol, after done
meas tran c0_v find v(xdut.c0) at=@START@
meas tran c1_v find v(xdut.c1) at=@START@
meas tran c2_v find v(xdut.c2) at=@START@
meas tran c3_v find v(xdut.c3) at=@START@
meas tran c4_v find v(xdut.c4) at=@START@
meas tran c5_v find v(xdut.c5) at=@START@
meas tran c6_v find v(xdut.c6) at=@START@
meas tran d0_v find v(xdut.d0) at=@START@
meas tran d1_v find v(xdut.d1) at=@START@
meas tran d2_v find v(xdut.d2) at=@START@
meas tran d3_v find v(xdut.d3) at=@START@
meas tran d4_v find v(xdut.d4) at=@START@
meas tran d5_v find v(xdut.d5) at=@START@
meas tran d6_v find v(xdut.d6) at=@START@
let trim_common = (c0_v gt half) + 2 * (c1_v gt half) + 4 * (c2_v gt half) + 8 * (c3_v gt half)
let trim_common = trim_common + 16 * (c4_v gt half) + 32 * (c5_v gt half) + 64 * (c6_v gt half)
let trim_difference = (d0_v gt half) + 2 * (d1_v gt half) + 4 * (d2_v gt half) + 8 * (d3_v gt half)
let trim_difference = trim_difference + 16 * (d4_v gt half) + 32 * (d5_v gt half) + 64 * (d6_v gt half)
echo "trim_common = $&trim_common"
echo "trim_difference = $&trim_difference"
.endc
.end
