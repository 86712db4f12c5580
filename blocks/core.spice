* Translinear core

.subckt core vcc vss ycp ycn nbias base_p base_n tail_w tail_z coll_p coll_n

* Y pair, 4 instances per side
* Full-scale Y steers only half of Iy (m = 0.5) to keep the cubic term near -50 dBc.
XQyp1 emit_p ycp ydeg_p vss npn13G2 Nx=1
XQyp2 emit_p ycp ydeg_p vss npn13G2 Nx=1
XQyp3 emit_p ycp ydeg_p vss npn13G2 Nx=1
XQyp4 emit_p ycp ydeg_p vss npn13G2 Nx=1
XQyn1 emit_n ycn ydeg_n vss npn13G2 Nx=1
XQyn2 emit_n ycn ydeg_n vss npn13G2 Nx=1
XQyn3 emit_n ycn ydeg_n vss npn13G2 Nx=1
XQyn4 emit_n ycn ydeg_n vss npn13G2 Nx=1

* Ry in two mirrored halves, 280 ohm in all
Xryp ydeg_p ydeg_mid vss rppd w=10u l=5.1u b=0
Xryn ydeg_mid ydeg_n vss rppd w=10u l=5.1u b=0

* zero across Ry
* The MIM capacitor and the tails' drain capacitance together set the
* converter's zero, which holds up the response past the cal gates' pole.
* Size it on the extracted core: its 1.2 pF of wiring leaves 10u x 10u at
* 0.25 dB of peaking, where the schematic alone peaks by 1.15 dB.
Xcry ydeg_p ydeg_n cap_cmim w=10u l=10u

* Y tails, 1.25 mA each (25 units)
Xtyp ydeg_p nbias vss vss sg13_hv_nmos w=500u l=2u ng=100
Xtyn ydeg_n nbias vss vss sg13_hv_nmos w=500u l=2u ng=100

* diode pair, 16 instances per side
XQdp1 vcc base_p emit_p vss npn13G2 Nx=1
XQdp2 vcc base_p emit_p vss npn13G2 Nx=1
XQdp3 vcc base_p emit_p vss npn13G2 Nx=1
XQdp4 vcc base_p emit_p vss npn13G2 Nx=1
XQdp5 vcc base_p emit_p vss npn13G2 Nx=1
XQdp6 vcc base_p emit_p vss npn13G2 Nx=1
XQdp7 vcc base_p emit_p vss npn13G2 Nx=1
XQdp8 vcc base_p emit_p vss npn13G2 Nx=1
XQdp9 vcc base_p emit_p vss npn13G2 Nx=1
XQdp10 vcc base_p emit_p vss npn13G2 Nx=1
XQdp11 vcc base_p emit_p vss npn13G2 Nx=1
XQdp12 vcc base_p emit_p vss npn13G2 Nx=1
XQdp13 vcc base_p emit_p vss npn13G2 Nx=1
XQdp14 vcc base_p emit_p vss npn13G2 Nx=1
XQdp15 vcc base_p emit_p vss npn13G2 Nx=1
XQdp16 vcc base_p emit_p vss npn13G2 Nx=1
XQdn1 vcc base_n emit_n vss npn13G2 Nx=1
XQdn2 vcc base_n emit_n vss npn13G2 Nx=1
XQdn3 vcc base_n emit_n vss npn13G2 Nx=1
XQdn4 vcc base_n emit_n vss npn13G2 Nx=1
XQdn5 vcc base_n emit_n vss npn13G2 Nx=1
XQdn6 vcc base_n emit_n vss npn13G2 Nx=1
XQdn7 vcc base_n emit_n vss npn13G2 Nx=1
XQdn8 vcc base_n emit_n vss npn13G2 Nx=1
XQdn9 vcc base_n emit_n vss npn13G2 Nx=1
XQdn10 vcc base_n emit_n vss npn13G2 Nx=1
XQdn11 vcc base_n emit_n vss npn13G2 Nx=1
XQdn12 vcc base_n emit_n vss npn13G2 Nx=1
XQdn13 vcc base_n emit_n vss npn13G2 Nx=1
XQdn14 vcc base_n emit_n vss npn13G2 Nx=1
XQdn15 vcc base_n emit_n vss npn13G2 Nx=1
XQdn16 vcc base_n emit_n vss npn13G2 Nx=1

* Rb from vcc to each diode base
* Rb (17.7 ohm) sets the trim gain, 1.8 mV at the base for every 0.1 mA of DAC current.
* It is kept low because its noise reaches the input about eight times larger.
* rsil (+3100 ppm/K) makes Rb*Idac follow VT, so a trim holds over temperature.
Xrbp vcc base_p vss rsil w=8u l=19u
Xrbn vcc base_n vss rsil w=8u l=19u

* quad A, emitters at tail_w
* The quad device on the busier diode conducts less, so quad A's emit_p side
* feeds coll_p and vout rises for positive X and Y.
XQap1 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap2 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap3 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap4 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap5 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap6 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap7 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap8 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap9 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap10 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap11 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap12 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap13 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap14 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap15 coll_p emit_p tail_w vss npn13G2 Nx=1
XQap16 coll_p emit_p tail_w vss npn13G2 Nx=1
XQan1 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan2 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan3 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan4 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan5 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan6 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan7 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan8 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan9 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan10 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan11 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan12 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan13 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan14 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan15 coll_n emit_n tail_w vss npn13G2 Nx=1
XQan16 coll_n emit_n tail_w vss npn13G2 Nx=1

* quad B, emitters at tail_z
XQbp1 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp2 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp3 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp4 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp5 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp6 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp7 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp8 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp9 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp10 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp11 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp12 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp13 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp14 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp15 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbp16 coll_n emit_p tail_z vss npn13G2 Nx=1
XQbn1 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn2 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn3 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn4 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn5 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn6 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn7 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn8 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn9 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn10 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn11 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn12 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn13 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn14 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn15 coll_p emit_n tail_z vss npn13G2 Nx=1
XQbn16 coll_p emit_n tail_z vss npn13G2 Nx=1

.ends core
