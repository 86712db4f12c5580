* Translinear core in twin half cells

.subckt core vcc vss ycp ycn nbias base_pa base_na base_pb base_nb tail_w tail_z coll_p coll_n

* half cell A

* Y pair A, 8 instances per side
* Full-scale Y steers half of each half's current (m = 0.5) to keep the cubic
* term near -50 dBc. Eight a side hold the pair's offset near 1.3 mV, which the
* log-domain trims cannot remove and which sets the second harmonic at low X.
XQypa1 emit_pa ycp ydeg_pa vss npn13G2 Nx=1
XQypa2 emit_pa ycp ydeg_pa vss npn13G2 Nx=1
XQypa3 emit_pa ycp ydeg_pa vss npn13G2 Nx=1
XQypa4 emit_pa ycp ydeg_pa vss npn13G2 Nx=1
XQypa5 emit_pa ycp ydeg_pa vss npn13G2 Nx=1
XQypa6 emit_pa ycp ydeg_pa vss npn13G2 Nx=1
XQypa7 emit_pa ycp ydeg_pa vss npn13G2 Nx=1
XQypa8 emit_pa ycp ydeg_pa vss npn13G2 Nx=1
XQyna1 emit_na ycn ydeg_na vss npn13G2 Nx=1
XQyna2 emit_na ycn ydeg_na vss npn13G2 Nx=1
XQyna3 emit_na ycn ydeg_na vss npn13G2 Nx=1
XQyna4 emit_na ycn ydeg_na vss npn13G2 Nx=1
XQyna5 emit_na ycn ydeg_na vss npn13G2 Nx=1
XQyna6 emit_na ycn ydeg_na vss npn13G2 Nx=1
XQyna7 emit_na ycn ydeg_na vss npn13G2 Nx=1
XQyna8 emit_na ycn ydeg_na vss npn13G2 Nx=1

* Ry A in two mirrored halves, 560 ohm in all
* Twice the unsplit Ry at half the current keeps the gain and m_y.
Xrypa ydeg_pa ydeg_mida vss rppd w=10u l=10.6u b=0
Xryna ydeg_mida ydeg_na vss rppd w=10u l=10.6u b=0

* zero across Ry A
* The MIM capacitor and the tails' drain capacitance together set the
* converter's zero, which holds up the response past the cal gates' pole and
* the log nodes' wiring. Sized on the extracted core: 5u x 10u left 2.3 GHz at
* the slow, hot crossing, 7.5u 3.0 GHz with 0.4 dB of peaking at slow, and
* 10u peaked by 1.4 dB.
Xcrya ydeg_pa ydeg_na cap_cmim w=7u l=10u

* Y tails A, 0.625 mA each
Xtypa ydeg_pa nbias vss vss sg13_hv_nmos w=250u l=2u ng=50
Xtyna ydeg_na nbias vss vss sg13_hv_nmos w=250u l=2u ng=50

* diode pair A, 8 instances per side
* Half of Iy on half of the unsplit diodes keeps each instance's current, so
* the diodes' ohmic term still cancels the quads' with Iy = Ix.
XQdpa1 vcc base_pa emit_pa vss npn13G2 Nx=1
XQdpa2 vcc base_pa emit_pa vss npn13G2 Nx=1
XQdpa3 vcc base_pa emit_pa vss npn13G2 Nx=1
XQdpa4 vcc base_pa emit_pa vss npn13G2 Nx=1
XQdpa5 vcc base_pa emit_pa vss npn13G2 Nx=1
XQdpa6 vcc base_pa emit_pa vss npn13G2 Nx=1
XQdpa7 vcc base_pa emit_pa vss npn13G2 Nx=1
XQdpa8 vcc base_pa emit_pa vss npn13G2 Nx=1
XQdna1 vcc base_na emit_na vss npn13G2 Nx=1
XQdna2 vcc base_na emit_na vss npn13G2 Nx=1
XQdna3 vcc base_na emit_na vss npn13G2 Nx=1
XQdna4 vcc base_na emit_na vss npn13G2 Nx=1
XQdna5 vcc base_na emit_na vss npn13G2 Nx=1
XQdna6 vcc base_na emit_na vss npn13G2 Nx=1
XQdna7 vcc base_na emit_na vss npn13G2 Nx=1
XQdna8 vcc base_na emit_na vss npn13G2 Nx=1

* Rb A, from vcc to each diode base
* Rb (17.7 ohm) sets the trim gain, 1.8 mV at the base for every 0.1 mA of DAC current.
* rsil (+3100 ppm/K) makes Rb*Idac follow VT, so a trim holds over temperature.
Xrbpa vcc base_pa vss rsil w=8u l=19u
Xrbna vcc base_na vss rsil w=8u l=19u

* quad A, emitters at tail_w
* The quad device on the busier diode conducts less, so quad A's emit_pa side
* feeds coll_p and vout rises for positive X and Y.
XQap1 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap2 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap3 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap4 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap5 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap6 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap7 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap8 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap9 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap10 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap11 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap12 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap13 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap14 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap15 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQap16 coll_p emit_pa tail_w vss npn13G2 Nx=1
XQan1 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan2 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan3 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan4 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan5 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan6 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan7 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan8 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan9 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan10 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan11 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan12 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan13 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan14 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan15 coll_n emit_na tail_w vss npn13G2 Nx=1
XQan16 coll_n emit_na tail_w vss npn13G2 Nx=1

* half cell B

* Y pair B, 8 instances per side
XQypb1 emit_pb ycp ydeg_pb vss npn13G2 Nx=1
XQypb2 emit_pb ycp ydeg_pb vss npn13G2 Nx=1
XQypb3 emit_pb ycp ydeg_pb vss npn13G2 Nx=1
XQypb4 emit_pb ycp ydeg_pb vss npn13G2 Nx=1
XQypb5 emit_pb ycp ydeg_pb vss npn13G2 Nx=1
XQypb6 emit_pb ycp ydeg_pb vss npn13G2 Nx=1
XQypb7 emit_pb ycp ydeg_pb vss npn13G2 Nx=1
XQypb8 emit_pb ycp ydeg_pb vss npn13G2 Nx=1
XQynb1 emit_nb ycn ydeg_nb vss npn13G2 Nx=1
XQynb2 emit_nb ycn ydeg_nb vss npn13G2 Nx=1
XQynb3 emit_nb ycn ydeg_nb vss npn13G2 Nx=1
XQynb4 emit_nb ycn ydeg_nb vss npn13G2 Nx=1
XQynb5 emit_nb ycn ydeg_nb vss npn13G2 Nx=1
XQynb6 emit_nb ycn ydeg_nb vss npn13G2 Nx=1
XQynb7 emit_nb ycn ydeg_nb vss npn13G2 Nx=1
XQynb8 emit_nb ycn ydeg_nb vss npn13G2 Nx=1

* Ry B in two mirrored halves, 560 ohm in all
Xrypb ydeg_pb ydeg_midb vss rppd w=10u l=10.6u b=0
Xrynb ydeg_midb ydeg_nb vss rppd w=10u l=10.6u b=0

* zero across Ry B
Xcryb ydeg_pb ydeg_nb cap_cmim w=7u l=10u

* Y tails B, 0.625 mA each
Xtypb ydeg_pb nbias vss vss sg13_hv_nmos w=250u l=2u ng=50
Xtynb ydeg_nb nbias vss vss sg13_hv_nmos w=250u l=2u ng=50

* diode pair B, 8 instances per side
XQdpb1 vcc base_pb emit_pb vss npn13G2 Nx=1
XQdpb2 vcc base_pb emit_pb vss npn13G2 Nx=1
XQdpb3 vcc base_pb emit_pb vss npn13G2 Nx=1
XQdpb4 vcc base_pb emit_pb vss npn13G2 Nx=1
XQdpb5 vcc base_pb emit_pb vss npn13G2 Nx=1
XQdpb6 vcc base_pb emit_pb vss npn13G2 Nx=1
XQdpb7 vcc base_pb emit_pb vss npn13G2 Nx=1
XQdpb8 vcc base_pb emit_pb vss npn13G2 Nx=1
XQdnb1 vcc base_nb emit_nb vss npn13G2 Nx=1
XQdnb2 vcc base_nb emit_nb vss npn13G2 Nx=1
XQdnb3 vcc base_nb emit_nb vss npn13G2 Nx=1
XQdnb4 vcc base_nb emit_nb vss npn13G2 Nx=1
XQdnb5 vcc base_nb emit_nb vss npn13G2 Nx=1
XQdnb6 vcc base_nb emit_nb vss npn13G2 Nx=1
XQdnb7 vcc base_nb emit_nb vss npn13G2 Nx=1
XQdnb8 vcc base_nb emit_nb vss npn13G2 Nx=1

* Rb B, from vcc to each diode base
Xrbpb vcc base_pb vss rsil w=8u l=19u
Xrbnb vcc base_nb vss rsil w=8u l=19u

* quad B, emitters at tail_z, collectors crossed
XQbp1 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp2 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp3 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp4 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp5 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp6 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp7 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp8 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp9 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp10 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp11 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp12 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp13 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp14 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp15 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbp16 coll_n emit_pb tail_z vss npn13G2 Nx=1
XQbn1 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn2 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn3 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn4 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn5 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn6 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn7 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn8 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn9 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn10 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn11 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn12 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn13 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn14 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn15 coll_p emit_nb tail_z vss npn13G2 Nx=1
XQbn16 coll_p emit_nb tail_z vss npn13G2 Nx=1

.ends core
