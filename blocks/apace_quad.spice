* apace-quad analog top
.subckt apace_quad vcc vss vlogic iref yp yn xp xn outp outn cal strobe code0 code1 code2 code3 code4 code5 code6 comp

* bias
Xbias vcc vss iref nbias bias

* signal path
Xcal vcc vss yp yn ycp ycn cal_h cal_hb cal_switch
Xcore vcc vss ycp ycn nbias base_p base_n tail_w tail_z coll_p coll_n core
Xxconv vcc vss xp xn nbias tail_w tail_z xconv
Xload vcc vss nbias coll_p coll_n outp outn load

* trim path
Xdac vcc vss nbias base_p base_n b0 b0n b1 b1n b2 b2n b3 b3n b4 b4n b5 b5n b6 b6n cal_h cal_hb trim_dac
Xcmp vcc vss nbias outp outn strobe_h comp_h comparator

* level shifters into vcc
Xup0 vcc vlogic vss code0 b0 b0n level_up
Xup1 vcc vlogic vss code1 b1 b1n level_up
Xup2 vcc vlogic vss code2 b2 b2n level_up
Xup3 vcc vlogic vss code3 b3 b3n level_up
Xup4 vcc vlogic vss code4 b4 b4n level_up
Xup5 vcc vlogic vss code5 b5 b5n level_up
Xup6 vcc vlogic vss code6 b6 b6n level_up
Xupcal vcc vlogic vss cal cal_h cal_hb level_up
Xupstrobe vcc vlogic vss strobe strobe_h strobe_hb level_up

* decision back to vlogic
Xdown vcc vlogic vss comp_h comp level_down

* estimated wiring between blocks
* Links from the X converter to the quad tails and from the quad collectors to
* the load, about 150 um each.
Ctail_w tail_w vss 20f
Ctail_z tail_z vss 20f
Ccoll_p coll_p vss 25f
Ccoll_n coll_n vss 25f
Cbase_p base_p vss 10f
Cbase_n base_n vss 10f
* Link from the drawn cal switch to the Y pair bases, about 100 um a base.
* Each 10 fF more on both bases costs about 0.15 GHz at slow.
Cycp ycp vss 10f
Cycn ycn vss 10f
Coutp outp vss 15f
Coutn outn vss 15f
.ends apace_quad
