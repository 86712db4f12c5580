* Y calibration switch

.subckt cal_switch vcc vss yp yn ycp ycn cal calb

* Every gate is a 48u NMOS beside a 24u PMOS, both at the minimum length.
* The Y common mode of vcc - 1.3 V gives the NMOS halves 1.3 V of gate drive,
* so they carry most of the current and a gate is about 145 ohm at slow, a
* quarter of what the PMOS alone gives.
* The NMOS halves close on the fast rising edge of each level shifter output
* and open on the slow falling one, so the gate that closes does so before the
* other one opens.

* Series gate in yp, open while cal is high
Xseriesp_p yp cal ycp vcc sg13_hv_pmos w=24u l=0.45u ng=4
Xseriesp_n yp calb ycp vss sg13_hv_nmos w=48u l=0.45u ng=8

* Shunt gate from yn to ycp, closed while cal is high
* Feed ycp from yn through a gate equal to the one that feeds ycn, so the base
* current drop and the RC lag of a live yn are the same on both bases.
Xshuntp_p yn calb ycp vcc sg13_hv_pmos w=24u l=0.45u ng=4
Xshuntp_n yn cal ycp vss sg13_hv_nmos w=48u l=0.45u ng=8

* Series gate in yn, open while cal is high
Xseriesn_p yn cal ycn vcc sg13_hv_pmos w=24u l=0.45u ng=4
Xseriesn_n yn calb ycn vss sg13_hv_nmos w=48u l=0.45u ng=8

* Shunt copy from yn to ycn, closed while cal is high
* ycn stays on yn in both modes through one of two gates that switch with the
* same edges as the gates on ycp. The charge they inject into the two bases is
* then nearly equal, and most of the step at cal entry and exit is common mode.
Xshuntn_p yn calb ycn vcc sg13_hv_pmos w=24u l=0.45u ng=4
Xshuntn_n yn cal ycn vss sg13_hv_nmos w=48u l=0.45u ng=8

.ends cal_switch
