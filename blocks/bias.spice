* Bias reference

.subckt bias vcc vss iref nbias

* diode-connected reference unit
* A plain diode-connected mirror input: it has no second stable state and
* starts as soon as the bench current flows.
Xref iref iref vss vss sg13_hv_nmos w=20u l=2u ng=4

* link to the distributed gate net
* Keep this link small. From a dead start the 50 uA charges about 14 pF of
* sink gates, so nbias takes about 0.3 us to settle after the supply ramp.
Xlink iref nbias vss rppd w=10u l=1u b=0

* nbias wiring across the whole die
Cwire nbias vss 50f

.ends bias
