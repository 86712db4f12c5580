Trim DAC output at every common code and the sinks' gm/Id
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

* common code 64 with cal high, then low from 41 ns to 80 ns for the half step
* The difference code stays at 64 and xcal low.
* Code 0 then settles for 120 ns, because the output was still 0.2 mV short
* 20 ns after the 60 mV step from code 64. From 200 ns the bits count codes
* 0 to 127 with cal high, 25 ns each.
Vcode0 codesrc0 0 pulse(0 {vlogic} 225n 200p 200p 24.8n 50n)
Vcode1 codesrc1 0 pulse(0 {vlogic} 250n 200p 200p 49.8n 100n)
Vcode2 codesrc2 0 pulse(0 {vlogic} 300n 200p 200p 99.8n 200n)
Vcode3 codesrc3 0 pulse(0 {vlogic} 400n 200p 200p 199.8n 400n)
Vcode4 codesrc4 0 pulse(0 {vlogic} 600n 200p 200p 399.8n 800n)
Vcode5 codesrc5 0 pulse(0 {vlogic} 1000n 200p 200p 799.8n 1600n)
Vcode6 codesrc6 0 pulse({vlogic} 0 80n 200p 200p 1719.6n 10u)
Vcal calsrc 0 pwl(0 {vlogic} 40n {vlogic} 41n 0 80n 0 81n {vlogic})
Rcode0 codesrc0 code0 100
Rcode1 codesrc1 code1 100
Rcode2 codesrc2 code2 100
Rcode3 codesrc3 code3 100
Rcode4 codesrc4 code4 100
Rcode5 codesrc5 code5 100
Rcode6 codesrc6 code6 100
Rcal calsrc cal 100
Rstrobe strobe 0 100

Vhold hold_src 0 {vlogic}
Rhold_hi hold_src hold_hi 100
Rhold_lo hold_lo 0 100
Rxcal xcal 0 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal xcal strobe code0 code1 code2 code3 code4 code5 code6
+ hold_lo hold_lo hold_lo hold_lo hold_lo hold_lo hold_hi comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

* replicas of the LSB sink, gate at nbias and at nbias + 1 mV, drain at ctail0
* They give the sinks' gm/Id, which turns a threshold draw into a current error.
Vshift gate_shift xdut.nbias 1m
Edrain replica_drain 0 xdut.xdaca.ctail0 0 1
Vsense_a replica_drain drain_a 0
Vsense_b replica_drain drain_b 0
Xreplica_a drain_a xdut.nbias 0 0 sg13_hv_nmos w=2.8u l=4u ng=1
Xreplica_b drain_b gate_shift 0 0 sg13_hv_nmos w=2.8u l=4u ng=1

.control
option method=gear klu
tran 50p 3400n 0 100p
let vout = v(outp) - v(outn)
meas tran v_mid avg vout from=30n to=40n
meas tran v_held avg vout from=70n to=80n
meas tran i_a avg i(vsense_a) from=70n to=80n
meas tran i_b avg i(vsense_b) from=70n to=80n
let half_step_mv = (v_held - v_mid) * 1000
let sink_current_ua = i_a * 1e6
let gm_over_id = (i_b - i_a) / i_a / 1e-3
echo "half_step_mv = $&half_step_mv"
echo "sink_current_ua = $&sink_current_ua"
echo "gm_over_id = $&gm_over_id"

* output over the last 6 ns of each code, against code 64 at the start
* The sentinel catches a window that meas left unread.
let code = 0
while code < 128
  let window_end = 200e-9 + (code + 1) * 25e-9
  let window_start = window_end - 6e-9
  let level = 1e3
  meas tran level avg vout from=$&window_start to=$&window_end
  if level ge 1e3
    echo "error: no output read at code $&code"
    quit 1
  end
  let output_mv = (level - v_mid) * 1000
  echo "code_output_mv $&code $&output_mv"
  let code = code + 1
end
.endc
.end
