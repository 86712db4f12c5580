Trim drift over temperature with the 27 C code held
.include blocks/apace_quad.spice
.param ycm={vdd-1.3} xcm={vdd-1.6} fs=0.2

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u

* Y quiet, shorted by the cal switch during the search
Vycm ysn 0 {ycm}
Ryp ysn yp 50
Ryn ysn yn 50

* X at +FS
Vxp xsp 0 {xcm+fs/2}
Vxn xsn 0 {xcm-fs/2}
Rxp xsp xp 50
Rxn xsn xn 50

* code bits, cal and strobe from bench sources through 100 ohm
Vcode0 codesrc0 0 0
Vcode1 codesrc1 0 0
Vcode2 codesrc2 0 0
Vcode3 codesrc3 0 0
Vcode4 codesrc4 0 0
Vcode5 codesrc5 0 0
Vcode6 codesrc6 0 {vlogic}
Rcode0 codesrc0 code0 100
Rcode1 codesrc1 code1 100
Rcode2 codesrc2 code2 100
Rcode3 codesrc3 code3 100
Rcode4 codesrc4 code4 100
Rcode5 codesrc5 code5 100
Rcode6 codesrc6 code6 100
Vcal calsrc 0 0
Rcal calsrc cal 100
Rstrobe strobe 0 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal strobe code0 code1 code2 code3 code4 code5 code6 comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
* Keep every result in the constants plot, which each new op plot falls back on.
let high = 0
let level = 0
let trial = 0
let code = 0
let offset_before_mv = 0
let offset_mv = 0
let drift_cold_mv = 0
let drift_hot_mv = 0
let offset_return_mv = 0
let held_mv = 0
let redraw_mv = 0
let bits = vector(7) * 0
let k = 6

* offset before trim, code 64 and cal low
* Every op here fails its direct Newton attempt on the extracted core and
* then converges by gmin stepping, so noopiter goes there at once.
option temp=27 noopiter
op
let const.high = v(vlogic)
let const.offset_before_mv = abs(v(outp) - v(outn)) * 1000
destroy all

* successive approximation at 27 C with cal high
* The sign of the output stands in for the comparator, so the search sees the
* analog top alone and the figures hold no comparator offset.
alter vcal dc = $&high
while k ge 0
  let bits[k] = 1
  let level = bits[0] * high
  alter vcode0 dc = $&level
  let level = bits[1] * high
  alter vcode1 dc = $&level
  let level = bits[2] * high
  alter vcode2 dc = $&level
  let level = bits[3] * high
  alter vcode3 dc = $&level
  let level = bits[4] * high
  alter vcode4 dc = $&level
  let level = bits[5] * high
  alter vcode5 dc = $&level
  let level = bits[6] * high
  alter vcode6 dc = $&level
  op
  let const.trial = v(outp) - v(outn)
  destroy all
  if trial gt 0
    let bits[k] = 0
  end
  let k = k - 1
end
let code = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3] + 16 * bits[4] + 32 * bits[5] + 64 * bits[6]

* hold the final code, cleared bit 0 included, with cal low
let level = bits[0] * high
alter vcode0 dc = $&level
alter vcal dc = 0

* offset with the code held at 27 C, -40 C and 95 C
* option temp re-evaluates every model. At tt with code 64, an op reached this
* way matched a run started at -40 C or 95 C to ten digits.
op
let const.held_mv = (v(outp) - v(outn)) * 1000
let const.offset_mv = abs(held_mv)
destroy all
option temp=-40
op
let const.drift_cold_mv = abs(v(outp) - v(outn)) * 1000
destroy all
option temp=95
op
let const.drift_hot_mv = abs(v(outp) - v(outn)) * 1000
destroy all

* back at 27 C, which must repeat offset_mv if the mismatch draw was kept
option temp=27
op
let const.offset_return_mv = abs(v(outp) - v(outn)) * 1000
let const.redraw_mv = abs((v(outp) - v(outn)) * 1000 - held_mv)
destroy all

echo "code = $&code"
echo "offset_before_mv = $&offset_before_mv"
echo "offset_mv = $&offset_mv"
echo "drift_cold_mv = $&drift_cold_mv"
echo "drift_hot_mv = $&drift_hot_mv"
echo "offset_return_mv = $&offset_return_mv"
echo "redraw_mv = $&redraw_mv"
.endc
.end
