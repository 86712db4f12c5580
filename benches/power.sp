Supply power at rest
.include blocks/apace_quad.spice
.param ycm={vdd-1.3} xcm={vdd-1.6} fs=0.2

* supplies and reference; iref is drawn from vcc so that it counts
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u

* Y quiet
Vycm ysn 0 {ycm}
Ryp ysn yp 50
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
Rstrobe strobe 0 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal strobe code_lo code_lo code_lo code_lo code_lo code_lo code6 comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
tran 50p 80n
meas tran icc avg i(vcc) from=60n to=80n
meas tran ilogic avg i(vlogic) from=60n to=80n
meas tran vsupply avg v(vcc) from=60n to=80n
meas tran vlogic_level avg v(vlogic) from=60n to=80n
meas tran outp_level avg v(outp) from=60n to=80n
meas tran outn_level avg v(outn) from=60n to=80n
let power_mw = -icc * vsupply * 1000
let logic_mw = -ilogic * vlogic_level * 1000
let output_cm_below_vcc_v = vsupply - (outp_level + outn_level) / 2
echo "power_mw = $&power_mw"
echo "logic_mw = $&logic_mw"
echo "output_cm_below_vcc_v = $&output_cm_below_vcc_v"
.endc
.end
