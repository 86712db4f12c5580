Trim DAC output at every difference code, X at zero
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

* X at zero from the source, so xcal changes nothing but the half-step unit
Vxp xsp 0 {xcm}
Vxn xsn 0 {xcm}
Rxp xsp xp 50
Rxn xsn xn 50

* difference code 64 with cal and xcal high, then xcal low from 41 ns to 80 ns for
* the half step. The common code stays at 64.
* Code 0 then settles for 120 ns, because the output was still 0.2 mV short
* 20 ns after the 60 mV step from code 64. From 200 ns the bits count codes
* 0 to 127 with cal and xcal high, 25 ns each.
Vcode0 codesrc0 0 pulse(0 {vlogic} 225n 200p 200p 24.8n 50n)
Vcode1 codesrc1 0 pulse(0 {vlogic} 250n 200p 200p 49.8n 100n)
Vcode2 codesrc2 0 pulse(0 {vlogic} 300n 200p 200p 99.8n 200n)
Vcode3 codesrc3 0 pulse(0 {vlogic} 400n 200p 200p 199.8n 400n)
Vcode4 codesrc4 0 pulse(0 {vlogic} 600n 200p 200p 399.8n 800n)
Vcode5 codesrc5 0 pulse(0 {vlogic} 1000n 200p 200p 799.8n 1600n)
Vcode6 codesrc6 0 pulse({vlogic} 0 80n 200p 200p 1719.6n 10u)
Vxcal calsrc 0 pwl(0 {vlogic} 40n {vlogic} 41n 0 80n 0 81n {vlogic})
Vcal cal_hold 0 {vlogic}
Rcode0 codesrc0 code0 100
Rcode1 codesrc1 code1 100
Rcode2 codesrc2 code2 100
Rcode3 codesrc3 code3 100
Rcode4 codesrc4 code4 100
Rcode5 codesrc5 code5 100
Rcode6 codesrc6 code6 100
Rxcal calsrc xcal 100
Rcal cal_hold cal 100
Rstrobe strobe 0 100

Vhold hold_src 0 {vlogic}
Rhold_hi hold_src hold_hi 100
Rhold_lo hold_lo 0 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal xcal strobe hold_lo hold_lo hold_lo hold_lo hold_lo hold_lo hold_hi
+ code0 code1 code2 code3 code4 code5 code6 comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
option method=gear klu
tran 50p 3400n 0 100p
let vout = v(outp) - v(outn)
meas tran v_mid avg vout from=30n to=40n
meas tran v_held avg vout from=70n to=80n
let half_step_d_mv = (v_held - v_mid) * 1000
echo "half_step_d_mv = $&half_step_d_mv"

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
  echo "difference_output_mv $&code $&output_mv"
  let code = code + 1
end
.endc
.end
