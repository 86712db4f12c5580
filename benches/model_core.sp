Model fit: twin half-cell core fed by its own X converter
.include @HEADER@
.include @NETLIST@

Vcc vcc 0 {vdd}
Iref vcc iref 50u
Xbias vcc 0 iref nbias bias

* X drive and converter, with meters on the quad tails
Vxd xd 0 0
Bxp xsp 0 v = v(vcc) - 1.6 + v(xd)/2
Bxn xsn 0 v = v(vcc) - 1.6 - v(xd)/2
Rxp xsp xp 50
Rxn xsn xn 50
Xx vcc 0 xp xn nbias tail_wx tail_zx xconv
Vtw tail_wx tail_w 0
Vtz tail_zx tail_z 0

* Y drive, 50 ohm per side, with base current meters
Vyd yd 0 0
Byp ysp 0 v = v(vcc) - 1.3 + v(yd)/2
Byn ysn 0 v = v(vcc) - 1.3 - v(yd)/2
Ryp ysp ymp 50
Ryn ysn ymn 50
Vbyp ymp ycp 0
Vbyn ymn ycn 0

* bench sink on each half's base_n, and collectors held at the load level
Itrima base_na 0 0
Itrimb base_nb 0 0
Vcd cd 0 0
Blevelp level_p 0 v = v(vcc) - 0.41 + v(cd)/2
Bleveln level_n 0 v = v(vcc) - 0.41 - v(cd)/2
Vcp level_p coll_p 0
Vcn level_n coll_n 0
* meter on the core's vss, which carries the four Y tails
Vyt vss_core 0 0
Xc vcc vss_core ycp ycn nbias base_pa base_na base_pb base_nb tail_w tail_z coll_p coll_n core

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* A 1 Tohm shunt on every node keeps the operating point at -40 C from settling
* on a solution with every sink off, which it found on the extracted X converter.
option rshunt=1e12

dc vyd -0.3 0.3 0.05 vxd -0.2 0.2 0.2
wrdata model_core.txt v(yd) v(xd) i(vtw) i(vtz) i(vcp) i(vcn) i(vbyp) i(vbyn) v(ycp) v(ycn) i(vyt)

* diode-base shift of each half at +FS X
alter vxd dc = 0.2
dc itrima 0 0.2m 0.1m
wrdata model_trim_a.txt i(vcp) i(vcn)
alter itrima dc = 0
dc itrimb 0 0.2m 0.1m
wrdata model_trim_b.txt i(vcp) i(vcn)

* collector swing, for the core's output conductance
alter itrimb dc = 0
dc vcd -0.2 0.2 0.2
wrdata model_swing.txt i(vcp) i(vcn)
.endc
.end
