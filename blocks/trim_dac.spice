* Trim DAC

.subckt trim_dac vcc vss nbias base_p base_n b0 b0n b1 b1n b2 b2n b3 b3n b4 b4n b5 b5n b6 b6n cal calb

* Binary sinks, one 3.6 uA finger (w=2.8u l=4u) per LSB so every bit shares the unit's geometry
* Twice the first cut's current at the same gate area lets Rb fall to 17.7 ohm, which
* lowers Rb's share of the input noise, without adding charge time to nbias.
Xsink0 tail0 nbias vss vss sg13_hv_nmos w=2.8u l=4u ng=1
Xsink1 tail1 nbias vss vss sg13_hv_nmos w=5.6u l=4u ng=2
Xsink2 tail2 nbias vss vss sg13_hv_nmos w=11.2u l=4u ng=4
Xsink3 tail3 nbias vss vss sg13_hv_nmos w=22.4u l=4u ng=8
Xsink4 tail4 nbias vss vss sg13_hv_nmos w=44.8u l=4u ng=16
Xsink5 tail5 nbias vss vss sg13_hv_nmos w=89.6u l=4u ng=32
Xsink6 tail6 nbias vss vss sg13_hv_nmos w=179.2u l=4u ng=64

* Steering pairs
* Scale the switches with the bit so every tail node sits at the same voltage.
Xsteerp0 base_p b0 tail0 vss sg13_hv_nmos w=1u l=0.45u ng=1
Xsteern0 base_n b0n tail0 vss sg13_hv_nmos w=1u l=0.45u ng=1
Xsteerp1 base_p b1 tail1 vss sg13_hv_nmos w=2u l=0.45u ng=2
Xsteern1 base_n b1n tail1 vss sg13_hv_nmos w=2u l=0.45u ng=2
Xsteerp2 base_p b2 tail2 vss sg13_hv_nmos w=4u l=0.45u ng=4
Xsteern2 base_n b2n tail2 vss sg13_hv_nmos w=4u l=0.45u ng=4
Xsteerp3 base_p b3 tail3 vss sg13_hv_nmos w=8u l=0.45u ng=8
Xsteern3 base_n b3n tail3 vss sg13_hv_nmos w=8u l=0.45u ng=8
Xsteerp4 base_p b4 tail4 vss sg13_hv_nmos w=16u l=0.45u ng=16
Xsteern4 base_n b4n tail4 vss sg13_hv_nmos w=16u l=0.45u ng=16
Xsteerp5 base_p b5 tail5 vss sg13_hv_nmos w=32u l=0.45u ng=32
Xsteern5 base_n b5n tail5 vss sg13_hv_nmos w=32u l=0.45u ng=32
Xsteerp6 base_p b6 tail6 vss sg13_hv_nmos w=64u l=0.45u ng=64
Xsteern6 base_n b6n tail6 vss sg13_hv_nmos w=64u l=0.45u ng=64

* Half-step unit on base_n during calibration
* It lowers the output by half a step while the search compares and is dumped
* to vcc afterwards, so the search's one-sided residual becomes +-1/2 LSB.
Xsinkfix tailfix nbias vss vss sg13_hv_nmos w=2.8u l=4u ng=1
Xsteerfix base_n cal tailfix vss sg13_hv_nmos w=1u l=0.45u ng=1
Xdumpfix vcc calb tailfix vss sg13_hv_nmos w=1u l=0.45u ng=1

* Wire load to the diode pair bases
Cwire_p base_p vss 20f
Cwire_n base_n vss 20f

.ends trim_dac
