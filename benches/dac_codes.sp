Trim DAC step of each bit and the sinks' gm/Id
.include blocks/apace_quad.spice
.param ycm={vdd-1.3} xcm={vdd-1.6} fs=0.2

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u

* Y quiet, shorted by the cal switch
Vycm ysn 0 {ycm}
Ryp ysn yp 50
Ryn ysn yn 50

* X at +FS
Vxp xsp 0 {xcm+fs/2}
Vxn xsn 0 {xcm-fs/2}
Rxp xsp xp 50
Rxn xsn xn 50

* codes 64, 0, 1, 2, 4 ... 64, 127 with cal high, then 64 with cal low, 50 ns each
Vcode0 codesrc0 0 pwl(0 0 100n 0 101n {vlogic} 150n {vlogic} 151n 0 450n 0 451n {vlogic} 500n {vlogic} 501n 0)
Vcode1 codesrc1 0 pwl(0 0 150n 0 151n {vlogic} 200n {vlogic} 201n 0 450n 0 451n {vlogic} 500n {vlogic} 501n 0)
Vcode2 codesrc2 0 pwl(0 0 200n 0 201n {vlogic} 250n {vlogic} 251n 0 450n 0 451n {vlogic} 500n {vlogic} 501n 0)
Vcode3 codesrc3 0 pwl(0 0 250n 0 251n {vlogic} 300n {vlogic} 301n 0 450n 0 451n {vlogic} 500n {vlogic} 501n 0)
Vcode4 codesrc4 0 pwl(0 0 300n 0 301n {vlogic} 350n {vlogic} 351n 0 450n 0 451n {vlogic} 500n {vlogic} 501n 0)
Vcode5 codesrc5 0 pwl(0 0 350n 0 351n {vlogic} 400n {vlogic} 401n 0 450n 0 451n {vlogic} 500n {vlogic} 501n 0)
Vcode6 codesrc6 0 pwl(0 {vlogic} 50n {vlogic} 51n 0 400n 0 401n {vlogic})
Vcal calsrc 0 pwl(0 {vlogic} 500n {vlogic} 501n 0)
Rcode0 codesrc0 code0 100
Rcode1 codesrc1 code1 100
Rcode2 codesrc2 code2 100
Rcode3 codesrc3 code3 100
Rcode4 codesrc4 code4 100
Rcode5 codesrc5 code5 100
Rcode6 codesrc6 code6 100
Rcal calsrc cal 100
Rstrobe strobe 0 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal strobe code0 code1 code2 code3 code4 code5 code6 comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

* replicas of the LSB sink, gate at nbias and at nbias + 1 mV, drain at tail0
* They give the sinks' gm/Id, which turns a threshold draw into a current error.
Vshift gate_shift xdut.nbias 1m
Edrain replica_drain 0 xdut.xdac.tail0 0 1
Vsense_a replica_drain drain_a 0
Vsense_b replica_drain drain_b 0
Xreplica_a drain_a xdut.nbias 0 0 sg13_hv_nmos w=2.8u l=4u ng=1
Xreplica_b drain_b gate_shift 0 0 sg13_hv_nmos w=2.8u l=4u ng=1

.control
option method=gear klu
tran 50p 550n 0 100p
let vout = v(outp) - v(outn)
meas tran v_first avg vout from=40n to=50n
meas tran v_zero avg vout from=90n to=100n
meas tran v_b0 avg vout from=140n to=150n
meas tran v_b1 avg vout from=190n to=200n
meas tran v_b2 avg vout from=240n to=250n
meas tran v_b3 avg vout from=290n to=300n
meas tran v_b4 avg vout from=340n to=350n
meas tran v_b5 avg vout from=390n to=400n
meas tran v_b6 avg vout from=440n to=450n
meas tran v_full avg vout from=490n to=500n
meas tran v_held avg vout from=540n to=550n
meas tran i_a avg i(vsense_a) from=490n to=500n
meas tran i_b avg i(vsense_b) from=490n to=500n

* each bit alone against code 0, with cal high
let step_b0_mv = (v_b0 - v_zero) * 1000
let step_b1_mv = (v_b1 - v_zero) * 1000
let step_b2_mv = (v_b2 - v_zero) * 1000
let step_b3_mv = (v_b3 - v_zero) * 1000
let step_b4_mv = (v_b4 - v_zero) * 1000
let step_b5_mv = (v_b5 - v_zero) * 1000
let step_b6_mv = (v_b6 - v_zero) * 1000

* how far code 127 is from the sum of the bits, and code 64 from its first visit
let sum_error_mv = (v_full - v_zero) * 1000 - step_b0_mv - step_b1_mv - step_b2_mv - step_b3_mv - step_b4_mv - step_b5_mv - step_b6_mv
let repeat_error_mv = (v_b6 - v_first) * 1000
let half_step_mv = (v_held - v_b6) * 1000
let sink_current_ua = i_a * 1e6
let gm_over_id = (i_b - i_a) / i_a / 1e-3

echo "step_b0_mv = $&step_b0_mv"
echo "step_b1_mv = $&step_b1_mv"
echo "step_b2_mv = $&step_b2_mv"
echo "step_b3_mv = $&step_b3_mv"
echo "step_b4_mv = $&step_b4_mv"
echo "step_b5_mv = $&step_b5_mv"
echo "step_b6_mv = $&step_b6_mv"
echo "half_step_mv = $&half_step_mv"
echo "sum_error_mv = $&sum_error_mv"
echo "repeat_error_mv = $&repeat_error_mv"
echo "sink_current_ua = $&sink_current_ua"
echo "gm_over_id = $&gm_over_id"
.endc
.end
