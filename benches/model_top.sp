Model check: analog top at +FS X, code 64
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/apace_quad.spice
.param ycm={vdd-1.3} xcm={vdd-1.6} fs=0.2 ftone=100e6

Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u

* balanced Y drive, 50 ohm per side, with meters for the base currents
* Drive both sides because a single-ended tone moves the Y tails' drains
* and adds a second harmonic that the circuit does not have in use.
* Keep every DC level a plain source: source stepping does not scale B
* sources, and the operating point failed at fast with the common mode
* taken from v(vcc).
Vyd yd 0 dc 0 ac 1 sin(0 {fs} {ftone})
Vycm ycm_node 0 {ycm}
Eyp ysp ycm_node yd 0 0.5
Eyn ysn ycm_node yd 0 -0.5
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
Rstrobe strobe 0 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal strobe code_lo code_lo code_lo code_lo code_lo code_lo code6 comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* cal gate resistance and diode-base shift at code 64
op
let gate_p = (v(yp) - v(xdut.ycp)) / i(vbasep)
let gate_n = (v(yn) - v(xdut.ycn)) / i(vbasen)
let gate_ohm = (gate_p + gate_n) / 2
let base_shift = v(xdut.base_p) - v(xdut.base_n)
echo "gate_ohm = $&gate_ohm"
echo "base_shift = $&base_shift"

* DC transfer from Y
dc vyd -0.2 0.2 0.05
wrdata model_top_dc.txt v(outp) v(outn)

* Y response
ac dec 20 1e6 30e9
wrdata model_top_ac.txt vr(outp,outn) vi(outp,outn)

* input noise at 100 MHz
noise v(outp,outn) vyd lin 1 1e8 1e8
setplot noise1
let input_nv = inoise_spectrum * 1e9
echo "input_nv = $&input_nv"

* 100 MHz tone from the operating point
* Steps of 50 ps read the THD within 0.01 dB of 20 ps steps at tt, in half the time.
tran 10p 70n 0 50p
wrdata model_top_tran.txt v(outp) v(outn)
.endc
.end
