* Output load

.subckt load vcc vss nbias coll_p coll_n outp outn

* Rcm shared by both loads
* Rcm drops a constant 0.125 V, which keeps quad Vce under 1.6 V at twice full-scale Y.
Xrcm vcc top vss rppd w=20u l=3.58u b=0

* RL, 250 ohm of rppd per side
* Set for a best-fit K of 5.0 /V over the grid at tt. rppd is nearly flat with
* temperature, so the gain falls with the converters' re share (about -0.1 %/K).
Xrlp top coll_p vss rppd w=4u l=3.58u b=0
Xrln top coll_n vss rppd w=4u l=3.58u b=0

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

.ends load
