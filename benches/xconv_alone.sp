X converter alone, tail currents against X
.param xcm={vdd-1.6}

* supply and bias unit
Vcc vcc 0 {vdd}
Iref vcc nbias 50u
Xref nbias nbias 0 0 sg13_hv_nmos w=20u l=2u ng=4

* balanced X drive, 50 ohm per side
Vxd xd 0 0
Bxp xsp 0 v = {xcm} + v(xd)/2
Bxn xsn 0 v = {xcm} - v(xd)/2
Rxp xsp xp 50
Rxn xsn xn 50

* quad tails held at the quad emitter level through meters
Vquad quad 0 {vdd-1.7}
Vmw quad tail_w 0
Vmz quad tail_z 0

Xdut vcc 0 xp xn nbias tail_w tail_z xconv

.control
dc vxd -0.2 0.2 0.005
let difference = i(vmw) - i(vmz)
let total = i(vmw) + i(vmz)
meas dc low find difference at=-0.2
meas dc high find difference at=0.2
meas dc sum_zero find total at=0
meas dc below find difference at=-0.01
meas dc above find difference at=0.01
let gm = (high - low) / 0.4 * 1e3
let gm_zero = (above - below) / 0.02 * 1e3
let sum_ma = sum_zero * 1e3
echo "gm_ma_per_v = $&gm"
echo "gm_zero_ma_per_v = $&gm_zero"
echo "tail_sum_ma = $&sum_ma"
.endc
.end
