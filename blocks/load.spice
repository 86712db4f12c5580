* Output load

.subckt load vcc vss nbias coll_p coll_n outp outn

* Rcm shared by both loads
* Rcm drops a constant 0.125 V, which keeps quad Vce under 1.6 V at twice full-scale Y.
Xrcm vcc top vss rppd w=20u l=3.58u b=0

* RL, 250 ohm of rppd per side
* Set for a best-fit K of 5.0 /V over the grid at tt. rppd is nearly flat with
* temperature, so the gain falls with the converters' re share (about -0.1 %/K).
* 90 um2 a side holds the pair's share of the output offset near 0.7 mV, which
* no log-domain trim can cancel at every X.
Xrlp top coll_p vss rppd w=10u l=9.35u b=0
Xrln top coll_n vss rppd w=10u l=9.35u b=0

* followers, 8 instances per side
* Eight a side hold their offset near 1.3 mV. Sixteen would give 0.9 mV, but their
* base-collector capacitance and base buses on coll_p and coll_n cost the load's
* bandwidth more than its 3 GHz row allows.
XQfp1 vcc coll_p outp vss npn13G2 Nx=1
XQfp2 vcc coll_p outp vss npn13G2 Nx=1
XQfp3 vcc coll_p outp vss npn13G2 Nx=1
XQfp4 vcc coll_p outp vss npn13G2 Nx=1
XQfp5 vcc coll_p outp vss npn13G2 Nx=1
XQfp6 vcc coll_p outp vss npn13G2 Nx=1
XQfp7 vcc coll_p outp vss npn13G2 Nx=1
XQfp8 vcc coll_p outp vss npn13G2 Nx=1
XQfn1 vcc coll_n outn vss npn13G2 Nx=1
XQfn2 vcc coll_n outn vss npn13G2 Nx=1
XQfn3 vcc coll_n outn vss npn13G2 Nx=1
XQfn4 vcc coll_n outn vss npn13G2 Nx=1
XQfn5 vcc coll_n outn vss npn13G2 Nx=1
XQfn6 vcc coll_n outn vss npn13G2 Nx=1
XQfn7 vcc coll_n outn vss npn13G2 Nx=1
XQfn8 vcc coll_n outn vss npn13G2 Nx=1

* follower sinks, 0.6 mA each (12 units)
Xsfp outp nbias vss vss sg13_hv_nmos w=240u l=2u ng=48
Xsfn outn nbias vss vss sg13_hv_nmos w=240u l=2u ng=48

.ends load
