Model fit: bias reference and X converter alone
.include @HEADER@
.include @NETLIST@

Vcc vcc 0 {vdd}

* bias reference alone
Iref0 vcc iref0 50u
Xbias0 vcc 0 iref0 nbias0 bias

* X converter, collectors held at the quad emitter level
Iref1 vcc iref1 50u
Xbias1 vcc 0 iref1 nbias1 bias
Vxd xd 0 0
Bxp xsp 0 v = v(vcc) - 1.6 + v(xd)/2
Bxn xsn 0 v = v(vcc) - 1.6 - v(xd)/2
Rxp xsp xmp 50
Rxn xsn xmn 50
Vbxp xmp xp 0
Vbxn xmn xn 0
Bquad quad_level 0 v = v(vcc) - 1.7
Vcw quad_level tail_w 0
Vcz quad_level tail_z 0
Xx vcc 0 xp xn nbias1 tail_w tail_z xconv

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* sink gm/Id from the reference's own sweep
dc iref0 45u 55u 5u
wrdata model_bias.txt v(nbias0)

dc vxd -0.3 0.3 0.025
wrdata model_xconv.txt v(xd) i(vbxp) i(vbxn) i(vcw) i(vcz) v(xp) v(xn)
.endc
.end
