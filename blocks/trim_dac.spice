* Trim DAC of one half cell

.subckt trim_dac vcc vss nbias common_p common_n diff_p diff_n c0 c0n c1 c1n c2 c2n c3 c3n c4 c4n c5 c5n c6 c6n d0 d0n d1 d1n d2 d2n d3 d3n d4 d4n d5 d5n d6 d6n cal calb xcal xcalb

* Common section on the half's diode bases
* Binary sinks, one 3.6 uA finger (w=2.8u l=4u) per LSB so every bit shares the unit's geometry.
* Twice the first cut's current at the same gate area lets Rb fall to 17.7 ohm, which
* lowers Rb's share of the input noise, without adding charge time to nbias.
Xcsink0 ctail0 nbias vss vss sg13_hv_nmos w=2.8u l=4u ng=1
Xcsink1 ctail1 nbias vss vss sg13_hv_nmos w=5.6u l=4u ng=2
Xcsink2 ctail2 nbias vss vss sg13_hv_nmos w=11.2u l=4u ng=4
Xcsink3 ctail3 nbias vss vss sg13_hv_nmos w=22.4u l=4u ng=8
Xcsink4 ctail4 nbias vss vss sg13_hv_nmos w=44.8u l=4u ng=16
Xcsink5 ctail5 nbias vss vss sg13_hv_nmos w=89.6u l=4u ng=32
Xcsink6 ctail6 nbias vss vss sg13_hv_nmos w=179.2u l=4u ng=64

* Steering pairs
* Scale the switches with the bit so every tail node sits at the same voltage.
Xcsteerp0 common_p c0 ctail0 vss sg13_hv_nmos w=1u l=0.45u ng=1
Xcsteern0 common_n c0n ctail0 vss sg13_hv_nmos w=1u l=0.45u ng=1
Xcsteerp1 common_p c1 ctail1 vss sg13_hv_nmos w=2u l=0.45u ng=2
Xcsteern1 common_n c1n ctail1 vss sg13_hv_nmos w=2u l=0.45u ng=2
Xcsteerp2 common_p c2 ctail2 vss sg13_hv_nmos w=4u l=0.45u ng=4
Xcsteern2 common_n c2n ctail2 vss sg13_hv_nmos w=4u l=0.45u ng=4
Xcsteerp3 common_p c3 ctail3 vss sg13_hv_nmos w=8u l=0.45u ng=8
Xcsteern3 common_n c3n ctail3 vss sg13_hv_nmos w=8u l=0.45u ng=8
Xcsteerp4 common_p c4 ctail4 vss sg13_hv_nmos w=16u l=0.45u ng=16
Xcsteern4 common_n c4n ctail4 vss sg13_hv_nmos w=16u l=0.45u ng=16
Xcsteerp5 common_p c5 ctail5 vss sg13_hv_nmos w=32u l=0.45u ng=32
Xcsteern5 common_n c5n ctail5 vss sg13_hv_nmos w=32u l=0.45u ng=32
Xcsteerp6 common_p c6 ctail6 vss sg13_hv_nmos w=64u l=0.45u ng=64
Xcsteern6 common_n c6n ctail6 vss sg13_hv_nmos w=64u l=0.45u ng=64

* Half-step unit on common_n while cal is high
* It lowers the output by half a step while the common search compares and is
* dumped to vcc afterwards, so the one-sided residual becomes +-1/2 LSB.
Xcsinkfix ctailfix nbias vss vss sg13_hv_nmos w=2.8u l=4u ng=1
Xcsteerfix common_n cal ctailfix vss sg13_hv_nmos w=1u l=0.45u ng=1
Xcdumpfix vcc calb ctailfix vss sg13_hv_nmos w=1u l=0.45u ng=1

* Difference section
* Half B takes diff_p and diff_n crossed, so a higher difference code moves the
* halves apart and shifts the output by the same amount at every X.
Xdsink0 dtail0 nbias vss vss sg13_hv_nmos w=2.8u l=4u ng=1
Xdsink1 dtail1 nbias vss vss sg13_hv_nmos w=5.6u l=4u ng=2
Xdsink2 dtail2 nbias vss vss sg13_hv_nmos w=11.2u l=4u ng=4
Xdsink3 dtail3 nbias vss vss sg13_hv_nmos w=22.4u l=4u ng=8
Xdsink4 dtail4 nbias vss vss sg13_hv_nmos w=44.8u l=4u ng=16
Xdsink5 dtail5 nbias vss vss sg13_hv_nmos w=89.6u l=4u ng=32
Xdsink6 dtail6 nbias vss vss sg13_hv_nmos w=179.2u l=4u ng=64

* Steering pairs
Xdsteerp0 diff_p d0 dtail0 vss sg13_hv_nmos w=1u l=0.45u ng=1
Xdsteern0 diff_n d0n dtail0 vss sg13_hv_nmos w=1u l=0.45u ng=1
Xdsteerp1 diff_p d1 dtail1 vss sg13_hv_nmos w=2u l=0.45u ng=2
Xdsteern1 diff_n d1n dtail1 vss sg13_hv_nmos w=2u l=0.45u ng=2
Xdsteerp2 diff_p d2 dtail2 vss sg13_hv_nmos w=4u l=0.45u ng=4
Xdsteern2 diff_n d2n dtail2 vss sg13_hv_nmos w=4u l=0.45u ng=4
Xdsteerp3 diff_p d3 dtail3 vss sg13_hv_nmos w=8u l=0.45u ng=8
Xdsteern3 diff_n d3n dtail3 vss sg13_hv_nmos w=8u l=0.45u ng=8
Xdsteerp4 diff_p d4 dtail4 vss sg13_hv_nmos w=16u l=0.45u ng=16
Xdsteern4 diff_n d4n dtail4 vss sg13_hv_nmos w=16u l=0.45u ng=16
Xdsteerp5 diff_p d5 dtail5 vss sg13_hv_nmos w=32u l=0.45u ng=32
Xdsteern5 diff_n d5n dtail5 vss sg13_hv_nmos w=32u l=0.45u ng=32
Xdsteerp6 diff_p d6 dtail6 vss sg13_hv_nmos w=64u l=0.45u ng=64
Xdsteern6 diff_n d6n dtail6 vss sg13_hv_nmos w=64u l=0.45u ng=64

* Half-step unit on diff_n while xcal is high, for the difference search at X = 0
Xdsinkfix dtailfix nbias vss vss sg13_hv_nmos w=2.8u l=4u ng=1
Xdsteerfix diff_n xcal dtailfix vss sg13_hv_nmos w=1u l=0.45u ng=1
Xddumpfix vcc xcalb dtailfix vss sg13_hv_nmos w=1u l=0.45u ng=1

* Wire load to the diode bases
Cwire_p common_p vss 20f
Cwire_n common_n vss 20f

.ends trim_dac
