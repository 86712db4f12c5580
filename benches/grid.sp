5 x 5 DC grid after self-trim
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

* Staircases written by benches/grid_pwl.py (40 ns a point, so the devices'
* self-heating settles before each sample)
* X at +FS while trimming, then five levels within 80% of FS
Vxd xd 0 pwl(
+ 0n 0.2 1480n 0.2 1481n -0.16 1520n -0.16 1521n -0.16 1560n -0.16
+ 1561n -0.16 1600n -0.16 1601n -0.16 1640n -0.16 1641n -0.16 1680n -0.16
+ 1681n -0.08 1720n -0.08 1721n -0.08 1760n -0.08 1761n -0.08 1800n -0.08
+ 1801n -0.08 1840n -0.08 1841n -0.08 1880n -0.08 1881n 0 1920n 0
+ 1921n 0 1960n 0 1961n 0 2000n 0 2001n 0 2040n 0
+ 2041n 0 2080n 0 2081n 0.08 2120n 0.08 2121n 0.08 2160n 0.08
+ 2161n 0.08 2200n 0.08 2201n 0.08 2240n 0.08 2241n 0.08 2280n 0.08
+ 2281n 0.16 2320n 0.16 2321n 0.16 2360n 0.16 2361n 0.16 2400n 0.16
+ 2401n 0.16 2440n 0.16 2441n 0.16 2480n 0.16
+ )
* Y quiet while trimming, then five levels at each X level
Vyd yd 0 pwl(
+ 0n 0 1480n 0 1481n -0.16 1520n -0.16 1521n -0.08 1560n -0.08
+ 1561n 0 1600n 0 1601n 0.08 1640n 0.08 1641n 0.16 1680n 0.16
+ 1681n -0.16 1720n -0.16 1721n -0.08 1760n -0.08 1761n 0 1800n 0
+ 1801n 0.08 1840n 0.08 1841n 0.16 1880n 0.16 1881n -0.16 1920n -0.16
+ 1921n -0.08 1960n -0.08 1961n 0 2000n 0 2001n 0.08 2040n 0.08
+ 2041n 0.16 2080n 0.16 2081n -0.16 2120n -0.16 2121n -0.08 2160n -0.08
+ 2161n 0 2200n 0 2201n 0.08 2240n 0.08 2241n 0.16 2280n 0.16
+ 2281n -0.16 2320n -0.16 2321n -0.08 2360n -0.08 2361n 0 2400n 0
+ 2401n 0.08 2440n 0.08 2441n 0.16 2480n 0.16
+ )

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
* Let the step grow to 500 ps between edges, because the grid points are flat levels.
* Start from rest (uic): every supply is 0 V at t = 0, which is the true
* operating point, and ngspice's own search for it fails on the extracted core.
tran 100p 2480n 0 500p uic
wrdata grid_wave.txt v(outp) v(outn) v(xp) v(xn) v(yp) v(yn)
.endc
.end
