* StrongARM comparator

.subckt comparator vcc vss nbias inp inn strobe comp

* Isolation resistors, about 1 kohm each
* Keep the latch kickback off the 100 fF follower outputs.
Xisop inp gp vss rppd w=2u l=7.5u b=0
Xison inn gn vss rppd w=2u l=7.5u b=0

* Wire load after the resistors
Cwire_p gp vss 10f
Cwire_n gn vss 10f

* Filter capacitors at the gates, 1 pF each
* They take the charge that the input pair draws when the strobe is released,
* which otherwise kicks the follower outputs through the isolation resistors.
* 1 kohm with 1 pF settles in a few ns, well inside the 20 ns before a decision.
Xfiltp gp vss cap_cmim w=26u l=26u
Xfiltn gn vss cap_cmim w=26u l=26u

* Tail bias of its own
* Copy one bias unit through a PMOS mirror into a local diode, so that the
* charge the switched tail pumps at every strobe lands on ncomp and not on the
* shared nbias, which takes over 100 ns to recover.
Xcopy pmir nbias vss vss sg13_hv_nmos w=20u l=2u ng=4
Xpdiode pmir pmir vcc vcc sg13_hv_pmos w=20u l=2u ng=4
Xpmirror ncomp pmir vcc vcc sg13_hv_pmos w=20u l=2u ng=4
Xndiode ncomp ncomp vss vss sg13_hv_nmos w=20u l=2u ng=4

* Tail, six bias units switched by strobe, 300 uA
* The current sets the regeneration speed, because the latch pairs are large for offset.
Xtailsw tailsw strobe vss vss sg13_hv_nmos w=30u l=0.45u ng=6
Xtail tail ncomp tailsw vss sg13_hv_nmos w=120u l=2u ng=24

* Input pair, 200 um2 each for offset
Xinp dip gp tail vss sg13_hv_nmos w=40u l=5u ng=8
Xinn din gn tail vss sg13_hv_nmos w=40u l=5u ng=8

* Latch pairs, 20 um2 each
Xlatnp outn outp dip vss sg13_hv_nmos w=14.4u l=1.4u ng=2
Xlatnn outp outn din vss sg13_hv_nmos w=14.4u l=1.4u ng=2
Xlatpp outn outp vcc vcc sg13_hv_pmos w=14.4u l=1.4u ng=2
Xlatpn outp outn vcc vcc sg13_hv_pmos w=14.4u l=1.4u ng=2

* Precharge while strobe is low
Xpreop outp strobe vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xpreon outn strobe vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xpredp dip strobe vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xpredn din strobe vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1

* Equal inverters on both latch nodes
* Keep the SR latch off the latch nodes, because its state-dependent load gives hysteresis.
Xsetp set outn vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xsetn set outn vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xresetp reset outp vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xresetn reset outp vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* SR latch of NOR gates
* set rises when inp is above inn at the strobe.
Xnor1p nor1 reset vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
Xnor1q hold holdb nor1 vcc sg13_hv_pmos w=4u l=0.45u ng=1
Xnor1n hold reset vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xnor1m hold holdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xnor2p nor2 set vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
Xnor2q holdb hold nor2 vcc sg13_hv_pmos w=4u l=0.45u ng=1
Xnor2n holdb set vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xnor2m holdb hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* Output buffer
Xbufp comp holdb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
Xbufn comp holdb vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* Wire load to the level shifter
Cwire_comp comp vss 10f

.ends comparator
