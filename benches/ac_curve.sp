Y response curve at +FS X, code held at 64
.include blocks/apace_quad.spice
.param ycm={vdd-1.3} xcm={vdd-1.6} fs=0.2

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u

* Y drive, 50 ohm per side
Vycm ysn 0 {ycm}
Vyd ysp ysn dc 0 ac 1
Ryp ysp yp 50
Ryn ysn yn 50

* X at +FS
Vxp xsp 0 {xcm+fs/2}
Vxn xsn 0 {xcm-fs/2}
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

ac dec 40 1e6 30e9
let gain_db = db(v(outp) - v(outn))
wrdata ac_curve.txt gain_db

* read the flat gain, the peak and the -3 dB point
meas ac low_db find gain_db at=1e6
meas ac peak_db max gain_db
let edge = low_db - 3
meas ac f3db when gain_db=$&edge fall=1
let bw = f3db / 1e9
let peaking = peak_db - low_db
echo "gain_db = $&low_db"
echo "bw_ghz = $&bw"
echo "peaking_db = $&peaking"
.endc
.end
