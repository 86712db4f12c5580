* Output load

.subckt load vcc vss nbias coll_p coll_n outp outn

* Rcm shared by both loads
* Rcm drops a constant 0.125 V, which keeps quad Vce under 1.6 V at twice full-scale Y.
Xrcm vcc top vss rppd w=20u l=3.58u b=0

* RL, 262 ohm with a third rsil
* RL is 14% above the small-signal design value to restore 0 dB, because both
* converters compress at full scale.
* The rsil part (+3100 ppm/K) offsets the falling gain of the converters' re share.
Xrlp_sil top mid_p vss rsil w=2u l=23.8u
Xrlp_ppd mid_p coll_p vss rppd w=4u l=2.43u b=0
Xrln_sil top mid_n vss rsil w=2u l=23.8u
Xrln_ppd mid_n coll_n vss rppd w=4u l=2.43u b=0

* followers, 4 instances per side
XQfp1 vcc coll_p outp vss npn13G2 Nx=1
XQfp2 vcc coll_p outp vss npn13G2 Nx=1
XQfp3 vcc coll_p outp vss npn13G2 Nx=1
XQfp4 vcc coll_p outp vss npn13G2 Nx=1
XQfn1 vcc coll_n outn vss npn13G2 Nx=1
XQfn2 vcc coll_n outn vss npn13G2 Nx=1
XQfn3 vcc coll_n outn vss npn13G2 Nx=1
XQfn4 vcc coll_n outn vss npn13G2 Nx=1

* follower sinks, 0.6 mA each (12 units)
Xsfp outp nbias vss vss sg13_hv_nmos w=240u l=2u ng=48
Xsfn outn nbias vss vss sg13_hv_nmos w=240u l=2u ng=48

* estimated output routing
Coutp outp vss 20f
Coutn outn vss 20f

.ends load
