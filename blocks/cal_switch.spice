* Y calibration switch

.subckt cal_switch vcc vss yp yn ycp ycn cal calb

* Series gate in yp, open while cal is high
* The NMOS hardly conducts at vcc - 1.2 V, so the PMOS sets the resistance.
Xseriesp_p yp cal ycp vcc sg13_hv_pmos w=24u l=0.45u ng=4
Xseriesp_n yp calb ycp vss sg13_hv_nmos w=2u l=0.45u ng=1

* Series gate in yn, always on
Xseriesn_p yn vss ycn vcc sg13_hv_pmos w=24u l=0.45u ng=4
Xseriesn_n yn vcc ycn vss sg13_hv_nmos w=2u l=0.45u ng=1

* Shunt gate from yn to ycp, closed while cal is high
* Feed ycp from yn through a copy of the yn series gate, so the base current
* drop and the RC lag of a live yn are the same on both bases and cancel.
Xshunt_p yn calb ycp vcc sg13_hv_pmos w=24u l=0.45u ng=4
Xshunt_n yn cal ycp vss sg13_hv_nmos w=2u l=0.45u ng=1

* Dummy shunt from yp to ycn, always open
* Balance the shunt's load on ycn in both modes.
Xdummy_p yp vcc ycn vcc sg13_hv_pmos w=24u l=0.45u ng=4
Xdummy_n yp vss ycn vss sg13_hv_nmos w=2u l=0.45u ng=1

.ends cal_switch
