* apace-quad analog top
.subckt apace_quad vcc vss vlogic iref yp yn xp xn outp outn cal xcal strobe
+ c0 c1 c2 c3 c4 c5 c6 d0 d1 d2 d3 d4 d5 d6 comp

* bias
Xbias vcc vss iref nbias bias

* signal path
* The X cal switch ties both X bases to xn while xcal is high, so the
* difference search runs at X = 0 whatever the X source holds.
Xcal vcc vss yp yn ycp ycn cal_h cal_hb cal_switch
Xxcal vcc vss xp xn xcp xcn xcal_h xcal_hb cal_switch
Xcore vcc vss ycp ycn nbias base_pa base_na base_pb base_nb tail_w tail_z coll_p coll_n core
Xxconv vcc vss xcp xcn nbias tail_w tail_z xconv
Xload vcc vss nbias coll_p coll_n outp outn load

* trim path, one DAC on each half's diode bases
* Half B takes the difference section crossed.
Xdaca vcc vss nbias base_pa base_na base_pa base_na
+ hc0 hc0n hc1 hc1n hc2 hc2n hc3 hc3n hc4 hc4n hc5 hc5n hc6 hc6n hd0 hd0n hd1 hd1n hd2 hd2n hd3 hd3n hd4 hd4n hd5 hd5n hd6 hd6n cal_h cal_hb xcal_h xcal_hb trim_dac
Xdacb vcc vss nbias base_pb base_nb base_nb base_pb
+ hc0 hc0n hc1 hc1n hc2 hc2n hc3 hc3n hc4 hc4n hc5 hc5n hc6 hc6n hd0 hd0n hd1 hd1n hd2 hd2n hd3 hd3n hd4 hd4n hd5 hd5n hd6 hd6n cal_h cal_hb xcal_h xcal_hb trim_dac
Xcmp vcc vss nbias outp outn strobe_h comp_h comparator

* level shifters into vcc
Xupc0 vcc vlogic vss c0 hc0 hc0n level_up
Xupc1 vcc vlogic vss c1 hc1 hc1n level_up
Xupc2 vcc vlogic vss c2 hc2 hc2n level_up
Xupc3 vcc vlogic vss c3 hc3 hc3n level_up
Xupc4 vcc vlogic vss c4 hc4 hc4n level_up
Xupc5 vcc vlogic vss c5 hc5 hc5n level_up
Xupc6 vcc vlogic vss c6 hc6 hc6n level_up
Xupd0 vcc vlogic vss d0 hd0 hd0n level_up
Xupd1 vcc vlogic vss d1 hd1 hd1n level_up
Xupd2 vcc vlogic vss d2 hd2 hd2n level_up
Xupd3 vcc vlogic vss d3 hd3 hd3n level_up
Xupd4 vcc vlogic vss d4 hd4 hd4n level_up
Xupd5 vcc vlogic vss d5 hd5 hd5n level_up
Xupd6 vcc vlogic vss d6 hd6 hd6n level_up
Xupcal vcc vlogic vss cal cal_h cal_hb level_up
Xupxcal vcc vlogic vss xcal xcal_h xcal_hb level_up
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
Cbase_pa base_pa vss 10f
Cbase_na base_na vss 10f
Cbase_pb base_pb vss 10f
Cbase_nb base_nb vss 10f
* Link from the drawn cal switch to the Y pair bases, about 100 um a base.
* Each 10 fF more on both bases costs about 0.15 GHz at slow.
Cycp ycp vss 10f
Cycn ycn vss 10f
* Link from the X cal switch to the X pair bases
Cxcp xcp vss 10f
Cxcn xcn vss 10f
Coutp outp vss 15f
Coutn outn vss 15f
.ends apace_quad
