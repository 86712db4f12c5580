Supply power after the trim and during it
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

* code 64, then the difference search's cal, xcal and strobe
* Until 100 ns the top sits as after done (cal and strobe low, code held),
* which is the state of power_mw. From 100 ns cal is high and strobe is high
* for one 20 ns clock cycle in every two, as while the controller resolves a bit.
Vhigh hi 0 {vlogic}
Rhigh hi code6 100
Rlow code_lo 0 100
Vcal calsrc 0 pwl(0 0 100n 0 100.2n {vlogic})
Rcal calsrc cal 100
Rxcal calsrc xcal 100
Vstrobe strobesrc 0 pulse(0 {vlogic} 120n 200p 200p 19.8n 40n)
Rstrobe strobesrc strobe 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal xcal strobe code_lo code_lo code_lo code_lo code_lo code_lo code6
+ code_lo code_lo code_lo code_lo code_lo code_lo code6 comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
tran 50p 320n 0 200p
meas tran icc avg i(vcc) from=60n to=80n
meas tran icc_trim avg i(vcc) from=160n to=320n
meas tran ilogic avg i(vlogic) from=60n to=80n
meas tran vsupply avg v(vcc) from=60n to=80n
meas tran vlogic_level avg v(vlogic) from=60n to=80n
meas tran outp_level avg v(outp) from=60n to=80n
meas tran outn_level avg v(outn) from=60n to=80n
let power_mw = -icc * vsupply * 1000
let power_trim_mw = -icc_trim * vsupply * 1000
let logic_mw = -ilogic * vlogic_level * 1000
let output_cm_below_vcc_v = vsupply - (outp_level + outn_level) / 2
echo "power_mw = $&power_mw"
echo "power_trim_mw = $&power_trim_mw"
echo "logic_mw = $&logic_mw"
echo "output_cm_below_vcc_v = $&output_cm_below_vcc_v"
.endc
.end
