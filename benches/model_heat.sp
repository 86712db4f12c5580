Model fit: self-heating of one npn13G2 instance at each array's bias
.include @HEADER@

* one instance with self-heating and one without, emitter current forced, Vce held
.subckt probe b e amps=1u vce=1 selft=1
Iemit e 0 {amps}
Ecoll c held e 0 1
Vheld held 0 {vce}
XQ c b e 0 npn13G2 Nx=1 selft={selft}
.ends

Vbase b 0 2

* every heated instance ahead of the unheated ones
* An npn13G2 with selft=1 placed after one with selft=0 in the same deck kept its
* thermal node but lost its heating in ngspice 45, so the order must stay.
Xy1 b y1 probe amps=@Y_PAIR_AMPS@ vce=@Y_PAIR_VCE@ selft=1
Xd1 b d1 probe amps=@DIODES_AMPS@ vce=@DIODES_VCE@ selft=1
Xa1 b a1 probe amps=@QUAD_A_AMPS@ vce=@QUAD_A_VCE@ selft=1
Xb1 b b1 probe amps=@QUAD_B_AMPS@ vce=@QUAD_B_VCE@ selft=1
Xx1 b x1 probe amps=@X_PAIR_AMPS@ vce=@X_PAIR_VCE@ selft=1
Xf1 b f1 probe amps=@FOLLOWERS_AMPS@ vce=@FOLLOWERS_VCE@ selft=1
Xy0 b y0 probe amps=@Y_PAIR_AMPS@ vce=@Y_PAIR_VCE@ selft=0
Xd0 b d0 probe amps=@DIODES_AMPS@ vce=@DIODES_VCE@ selft=0
Xa0 b a0 probe amps=@QUAD_A_AMPS@ vce=@QUAD_A_VCE@ selft=0
Xb0 b b0 probe amps=@QUAD_B_AMPS@ vce=@QUAD_B_VCE@ selft=0
Xx0 b x0 probe amps=@X_PAIR_AMPS@ vce=@X_PAIR_VCE@ selft=0
Xf0 b f0 probe amps=@FOLLOWERS_AMPS@ vce=@FOLLOWERS_VCE@ selft=0

* Start every emitter 0.8 V below the base.
* From 0 V the twelve probes together failed every operating-point method at
* fast (95 C), though each converged alone.
.nodeset v(y1)=1.2 v(d1)=1.2 v(a1)=1.2 v(b1)=1.2 v(x1)=1.2 v(f1)=1.2
.nodeset v(y0)=1.2 v(d0)=1.2 v(a0)=1.2 v(b0)=1.2 v(x0)=1.2 v(f0)=1.2

.control
option numdgt=9
op
let y_pair_heated = v(b) - v(y1)
let y_pair_unheated = v(b) - v(y0)
let diodes_heated = v(b) - v(d1)
let diodes_unheated = v(b) - v(d0)
let quad_a_heated = v(b) - v(a1)
let quad_a_unheated = v(b) - v(a0)
let quad_b_heated = v(b) - v(b1)
let quad_b_unheated = v(b) - v(b0)
let x_pair_heated = v(b) - v(x1)
let x_pair_unheated = v(b) - v(x0)
let followers_heated = v(b) - v(f1)
let followers_unheated = v(b) - v(f0)
echo "y_pair_heated = $&y_pair_heated"
echo "y_pair_unheated = $&y_pair_unheated"
echo "diodes_heated = $&diodes_heated"
echo "diodes_unheated = $&diodes_unheated"
echo "quad_a_heated = $&quad_a_heated"
echo "quad_a_unheated = $&quad_a_unheated"
echo "quad_b_heated = $&quad_b_heated"
echo "quad_b_unheated = $&quad_b_unheated"
echo "x_pair_heated = $&x_pair_heated"
echo "x_pair_unheated = $&x_pair_unheated"
echo "followers_heated = $&followers_heated"
echo "followers_unheated = $&followers_unheated"
.endc
.end
