* Y calibration switch

.subckt cal_switch vcc vss yp yn ycp ycn cal calb

* Gate drivers, one buffer for each level shifter output
* The level shifter raises each output early and drops it about a nanosecond
* later, so the gate that closes does so before the other opens. A buffer on
* each output keeps that order with the gates below, where the shifter's 2u
* output PMOS alone would take over 2 ns to lift them, and gives both lines the
* same edges (0.65 ns at fast, -40 C, 1 ns at slow).
* The strong first-stage NMOS lowers its threshold, which delays each falling
* edge further and widens the overlap.
Xcalmid_p cal_mid cal vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
Xcalmid_n cal_mid cal vss vss sg13_hv_nmos w=2u l=0.45u ng=1
Xcaldrive_p cal_drive cal_mid vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
Xcaldrive_n cal_drive cal_mid vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1

* calb_drive carries two NMOS gates and three PMOS gates against three and two
* on cal_drive, so its last stage is 0.8 times as wide.
Xcalbmid_p calb_mid calb vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
Xcalbmid_n calb_mid calb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
Xcalbdrive_p calb_drive calb_mid vcc vcc sg13_hv_pmos w=3.2u l=0.45u ng=1
Xcalbdrive_n calb_drive calb_mid vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1

* Every gate is a 72u NMOS beside a 12u PMOS, both at the minimum length.
* Across the Y common-mode window (vcc - 1.35 V to vcc - 1.25 V) the NMOS
* carries most of the current. 72u keeps a gate near 180 ohm at slow and 95 C
* with the window's upper edge. A wider PMOS adds more base capacitance than
* conductance there, so it is kept small.
* ycp and ycn sit on the inner diffusions, which have the smaller area.

* Series gate in yp, open while cal is high
Xseriesp_p ycp cal_drive yp vcc sg13_hv_pmos w=12u l=0.45u ng=2
Xseriesp_n ycp calb_drive yp vss sg13_hv_nmos w=72u l=0.45u ng=12

* Shunt gate from yn to ycp, closed while cal is high
* Feed ycp from yn through a gate equal to the one that feeds ycn, so the base
* current drop and the RC lag of a live yn are the same on both bases.
Xshuntp_p ycp calb_drive yn vcc sg13_hv_pmos w=12u l=0.45u ng=2
Xshuntp_n ycp cal_drive yn vss sg13_hv_nmos w=72u l=0.45u ng=12

* Series gate in yn, open while cal is high
Xseriesn_p ycn cal_drive yn vcc sg13_hv_pmos w=12u l=0.45u ng=2
Xseriesn_n ycn calb_drive yn vss sg13_hv_nmos w=72u l=0.45u ng=12

* Shunt copy from yn to ycn, closed while cal is high
Xshuntn_p ycn calb_drive yn vcc sg13_hv_pmos w=12u l=0.45u ng=2
Xshuntn_n ycn cal_drive yn vss sg13_hv_nmos w=72u l=0.45u ng=12

* Shunt copy with both ends on yp
* yn carries one terminal of three gates and yp of one, so the charge that the
* switching gates inject made yp and yn differ by several mV, and that
* difference reached ycp - ycn at the hand-over. This copy gives yp the charge
* and the capacitance of the two shunt terminals on yn.
Xdummy_p yp calb_drive yp vcc sg13_hv_pmos w=12u l=0.45u ng=2
Xdummy_n yp cal_drive yp vss sg13_hv_nmos w=72u l=0.45u ng=12

.ends cal_switch
