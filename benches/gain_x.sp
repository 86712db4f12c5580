Gain from Y against X, DC, code held at 64
.include blocks/apace_quad.spice
.param ycm={vdd-1.3} xcm={vdd-1.6} fs=0.2

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u

* Y at a small DC difference, 50 ohm per side
Vycm ysn 0 {ycm}
Vyd ysp ysn dc 0.02
Ryp ysp yp 50
Ryn ysn yn 50

* X swept as a balanced pair about its common mode, 50 ohm per side
Vxd xd 0 dc 0
Bxp xsp 0 v = {xcm} + v(xd)/2
Bxn xsn 0 v = {xcm} - v(xd)/2
Rxp xsp xp 50
Rxn xsn xn 50

* code 64, no calibration
Vhigh hi 0 {vlogic}
Rhigh hi code6 100
Rlow code_lo 0 100
Rcal cal 0 100
Rxcal xcal 0 100
Rstrobe strobe 0 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal xcal strobe code_lo code_lo code_lo code_lo code_lo code_lo code6
+ code_lo code_lo code_lo code_lo code_lo code_lo code6 comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* sweep X at both signs of Y
dc Vxd -0.2 0.2 0.02
let out_high = v(outp) - v(outn)
alter Vyd dc = -0.02
dc Vxd -0.2 0.2 0.02
let out_low = v(outp) - v(outn)

* Take the difference of the two sweeps, which cancels the output offset.
let vx = dc1.v(xd)
let gain = (dc1.out_high - out_low) / 0.04
let ideal = vx / 0.2
let error_pct = 100 * (gain - ideal)
wrdata gain_x.txt gain ideal

* read the ends and the middle of the sweep
let gain_plus_fs = gain[20]
let gain_minus_fs = gain[0]
let gain_zero_x = gain[10]
let worst = vecmax(abs(error_pct))
echo "gain_plus_fs = $&gain_plus_fs"
echo "gain_minus_fs = $&gain_minus_fs"
echo "gain_zero_x = $&gain_zero_x"
echo "law_error_pct = $&worst"
.endc
.end
