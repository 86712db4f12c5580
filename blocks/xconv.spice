* X converter

.subckt xconv vcc vss xp xn nbias tail_w tail_z

* X pair, 32 instances per side
* This is the tightest stack: the high base sits 0.2 V above its collector
* at 3.0 V and -40 C, and the tail keeps 0.2 V above Vdsat.
* The kit draws one 10% Is error for each instance, so the pair's dVbe, which
* sets the Y feedthrough at X = 0, falls only with the count (16 a side gave
* 33.3 dB on one of the 20 samples at fast).
XQxp1 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp2 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp3 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp4 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp5 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp6 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp7 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp8 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp9 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp10 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp11 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp12 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp13 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp14 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp15 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp16 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp17 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp18 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp19 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp20 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp21 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp22 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp23 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp24 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp25 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp26 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp27 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp28 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp29 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp30 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp31 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxp32 tail_w xp xdeg_p vss npn13G2 Nx=1
XQxn1 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn2 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn3 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn4 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn5 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn6 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn7 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn8 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn9 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn10 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn11 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn12 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn13 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn14 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn15 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn16 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn17 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn18 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn19 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn20 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn21 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn22 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn23 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn24 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn25 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn26 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn27 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn28 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn29 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn30 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn31 tail_z xn xdeg_n vss npn13G2 Nx=1
XQxn32 tail_z xn xdeg_n vss npn13G2 Nx=1

* Rx in two mirrored halves, 190 ohm in all
Xrxp xdeg_p xdeg_mid vss rppd w=10u l=3.38u b=0
Xrxn xdeg_mid xdeg_n vss rppd w=10u l=3.38u b=0

* X tails, 1.25 mA each (25 units)
* Keep 1000 um^2 of gate per tail because the X offset sets the feedthrough at Vx = 0.
Xtxp xdeg_p nbias vss vss sg13_hv_nmos w=500u l=2u ng=100
Xtxn xdeg_n nbias vss vss sg13_hv_nmos w=500u l=2u ng=100

.ends xconv
