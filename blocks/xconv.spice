* X converter

.subckt xconv vcc vss xp xn nbias tail_w tail_z

* X pair, 16 instances per side
* This is the tightest stack: the high base sits 0.2 V above its collector
* at 3.0 V and -40 C, and the tail keeps 0.2 V above Vdsat.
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

* Rx in two mirrored halves, 190 ohm in all
Xrxp xdeg_p xdeg_mid vss rppd w=10u l=3.38u b=0
Xrxn xdeg_mid xdeg_n vss rppd w=10u l=3.38u b=0

* X tails, 1.25 mA each (25 units)
* Keep 1000 um^2 of gate per tail because the X offset sets the feedthrough at Vx = 0.
Xtxp xdeg_p nbias vss vss sg13_hv_nmos w=500u l=2u ng=100
Xtxn xdeg_n nbias vss vss sg13_hv_nmos w=500u l=2u ng=100

* estimated route to the quad tails
Ctail_w tail_w vss 20f
Ctail_z tail_z vss 20f

.ends xconv
