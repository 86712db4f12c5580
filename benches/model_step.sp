Model fit: core step response for the self-heating time constant
.include @HEADER@
.include @NETLIST@

Vcc vcc 0 {vdd}
Iref vcc iref 50u
Xbias vcc 0 iref nbias bias

* X at +FS
Bxp xsp 0 v = v(vcc) - 1.6 + 0.1
Bxn xsn 0 v = v(vcc) - 1.6 - 0.1
Rxp xsp xp 50
Rxn xsn xn 50
Xx vcc 0 xp xn nbias tail_w tail_z xconv

* Y steps by 50 mV at 1 ns, 50 ohm per side
Vyd yd 0 pwl(0 0 1n 0 1.05n 0.05)
Byp ysp 0 v = v(vcc) - 1.3 + v(yd)/2
Byn ysn 0 v = v(vcc) - 1.3 - v(yd)/2
Ryp ysp ycp 50
Ryn ysn ycn 50

* collectors held at the load level
Bload load_level 0 v = v(vcc) - 0.41
Vcp load_level coll_p 0
Vcn load_level coll_n 0
Xc vcc 0 ycp ycn nbias base_p base_n tail_w tail_z coll_p coll_n core

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* A 1 Tohm shunt on every node lets the first timepoint converge at -40 C on the
* extracted X pair, where it failed without one.
option rshunt=1e12
tran 10p 81n 0 200p
wrdata model_step.txt i(vcp) i(vcn)
.endc
.end
