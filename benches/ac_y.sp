Y to output response at +FS X
.include blocks/apace_quad.spice
.param ydrop=1.3 ycm={vdd-ydrop} xcm={vdd-1.6} fs=0.2

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u

* Y drive, 50 ohm per side, with meters for the base currents
Vycm ysn 0 {ycm}
Vyd ysp ysn dc 0 ac 1
Ryp ysp ypm 50
Ryn ysn ynm 50
Vbasep ypm yp 0
Vbasen ynm yn 0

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
* Take each cal gate's resistance from the DC drop of its Y base current.
op
let gate_p = (v(yp) - v(xdut.ycp)) / i(vbasep)
let gate_n = (v(yn) - v(xdut.ycn)) / i(vbasen)
let cal_switch_ohm = (gate_p + gate_n + abs(gate_p - gate_n)) / 2
let base_ua = i(vbasep) * 1e6
echo "base_current_ua = $&base_ua"
echo "cal_switch_ohm = $&cal_switch_ohm"

* gain from the Y source between -FS and +FS
dc vyd -0.2 0.2 0.4
let gain_fs = (v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0]) / 0.4
echo "gain_fs = $&gain_fs"

ac dec 40 1e6 30e9
let gain_db = db(v(outp) - v(outn))
meas ac low_db find gain_db at=1e6
meas ac peak_db max gain_db
let edge = low_db - 3
meas ac f3db when gain_db=$&edge fall=1
let bw = f3db / 1e9
let peaking = peak_db - low_db
echo "gain_db = $&low_db"
echo "bw_ghz = $&bw"
echo "peaking_db = $&peaking"

* differential Y input capacitance at 100 MHz, seen at the pins
let y_admittance = i(vbasep) / (v(yp) - v(yn))
let y_input_ff_wave = imag(y_admittance) / (2 * pi * real(frequency)) * 1e15
meas ac y_input_ff find y_input_ff_wave at=1e8
echo "y_input_ff = $&y_input_ff"
.endc
.end
