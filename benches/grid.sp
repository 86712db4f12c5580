5 x 5 DC grid after self-trim
.include blocks/apace_quad.spice
.include blocks/apace_quad_system.spice
.param fs=0.2

* supplies and reference ramp up from zero
Vcc vcc 0 pwl(0 0 100n {vdd})
Vlogic vlogic 0 pwl(0 0 100n {vlogic})
Iref vcc iref pwl(0 0 100n 50u)

* 50 MHz clock and reset, 200 ps edges, 50 ohm source
Vclk clk_src 0 pulse(0 {vlogic} 5n 200p 200p 9.8n 20n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 700n 0 700.2n {vlogic})
Rrst rst_src rst_n 50

* X at +FS while trimming, then 5 levels of 100 ns within 80% of FS
Vxd xd 0 pwl(
+ 0 0.2 1120n 0.2 1121n -0.16 1140n -0.16 1141n -0.16 1160n -0.16
+ 1161n -0.16 1180n -0.16 1181n -0.16 1200n -0.16 1201n -0.16 1220n -0.16
+ 1221n -0.08 1240n -0.08 1241n -0.08 1260n -0.08 1261n -0.08 1280n -0.08
+ 1281n -0.08 1300n -0.08 1301n -0.08 1320n -0.08 1321n 0.0 1340n 0.0
+ 1341n 0.0 1360n 0.0 1361n 0.0 1380n 0.0 1381n 0.0 1400n 0.0
+ 1401n 0.0 1420n 0.0 1421n 0.08 1440n 0.08 1441n 0.08 1460n 0.08
+ 1461n 0.08 1480n 0.08 1481n 0.08 1500n 0.08 1501n 0.08 1520n 0.08
+ 1521n 0.16 1540n 0.16 1541n 0.16 1560n 0.16 1561n 0.16 1580n 0.16
+ 1581n 0.16 1600n 0.16 1601n 0.16 1620n 0.16
+ )
* Y quiet while trimming, then 5 levels of 20 ns at each X level
Vyd yd 0 pwl(
+ 0 0 1120n 0 1121n -0.16 1140n -0.16 1141n -0.08 1160n -0.08
+ 1161n 0.0 1180n 0.0 1181n 0.08 1200n 0.08 1201n 0.16 1220n 0.16
+ 1221n -0.16 1240n -0.16 1241n -0.08 1260n -0.08 1261n 0.0 1280n 0.0
+ 1281n 0.08 1300n 0.08 1301n 0.16 1320n 0.16 1321n -0.16 1340n -0.16
+ 1341n -0.08 1360n -0.08 1361n 0.0 1380n 0.0 1381n 0.08 1400n 0.08
+ 1401n 0.16 1420n 0.16 1421n -0.16 1440n -0.16 1441n -0.08 1460n -0.08
+ 1461n 0.0 1480n 0.0 1481n 0.08 1500n 0.08 1501n 0.16 1520n 0.16
+ 1521n -0.16 1540n -0.16 1541n -0.08 1560n -0.08 1561n 0.0 1580n 0.0
+ 1581n 0.08 1600n 0.08 1601n 0.16 1620n 0.16
+ )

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
tran 100p 1620n 0 100p
wrdata grid_wave.txt v(outp) v(outn) v(xp) v(xn) v(yp) v(yn)
.endc
.end
