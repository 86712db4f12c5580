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

* code bits, cal, xcal and strobe from bench sources through 100 ohm
Vc0 csrc0 0 0
Vc1 csrc1 0 0
Vc2 csrc2 0 0
Vc3 csrc3 0 0
Vc4 csrc4 0 0
Vc5 csrc5 0 0
Vc6 csrc6 0 {vlogic}
Vd0 dsrc0 0 0
Vd1 dsrc1 0 0
Vd2 dsrc2 0 0
Vd3 dsrc3 0 0
Vd4 dsrc4 0 0
Vd5 dsrc5 0 0
Vd6 dsrc6 0 {vlogic}
Rc0 csrc0 c0 100
Rc1 csrc1 c1 100
Rc2 csrc2 c2 100
Rc3 csrc3 c3 100
Rc4 csrc4 c4 100
Rc5 csrc5 c5 100
Rc6 csrc6 c6 100
Rd0 dsrc0 d0 100
Rd1 dsrc1 d1 100
Rd2 dsrc2 d2 100
Rd3 dsrc3 d3 100
Rd4 dsrc4 d4 100
Rd5 dsrc5 d5 100
Rd6 dsrc6 d6 100
Vcal calsrc 0 0
Rcal calsrc cal 100
Vxcal xcalsrc 0 0
Rxcal xcalsrc xcal 100
Rstrobe strobe 0 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal xcal strobe
+ c0 c1 c2 c3 c4 c5 c6 d0 d1 d2 d3 d4 d5 d6 comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
* Keep every result in the constants plot, which each new op plot falls back on.
let high = 0
let level = 0
let trial = 0
let code_c = 0
let code_d = 0
let offset_before_mv = 0
let offset_mv = 0
let drift_cold_mv = 0
let drift_hot_mv = 0
let offset_return_mv = 0
let held_mv = 0
let redraw_mv = 0
let bits = vector(7) * 0
let cold_temp = 0
let hot_temp = 0
let cold_reached = 0
let hot_reached = 0

* offset before trim, code 64 and cal low
* Every op here fails its direct Newton attempt on the extracted core and
* then converges by gmin stepping, so noopiter goes there at once.
option temp=27 noopiter
op
let const.high = v(vlogic)
let const.offset_before_mv = abs(v(outp) - v(outn)) * 1000
destroy all

* orthogonal search at 27 C
* The sign of the output stands in for the comparator, so the search sees the
* analog top alone and the figures hold no comparator offset. The difference
* code is resolved at X = 0 (cal and xcal high), then the common code at +FS X.
alter vcal dc = $&high
alter vxcal dc = $&high
let k = 6
while k ge 0
  let bits[k] = 1
  let level = bits[0] * high
  alter vd0 dc = $&level
  let level = bits[1] * high
  alter vd1 dc = $&level
  let level = bits[2] * high
  alter vd2 dc = $&level
  let level = bits[3] * high
  alter vd3 dc = $&level
  let level = bits[4] * high
  alter vd4 dc = $&level
  let level = bits[5] * high
  alter vd5 dc = $&level
  let level = bits[6] * high
  alter vd6 dc = $&level
  op
  let const.trial = v(outp) - v(outn)
  destroy all
  if trial gt 0
    let bits[k] = 0
  end
  let k = k - 1
end
let code_d = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3] + 16 * bits[4] + 32 * bits[5] + 64 * bits[6]
let level = bits[0] * high
alter vd0 dc = $&level

* common code at the applied X, difference code held
alter vxcal dc = 0
let bits = vector(7) * 0
let bits[6] = 1
let k = 6
while k ge 0
  let bits[k] = 1
  let level = bits[0] * high
  alter vc0 dc = $&level
  let level = bits[1] * high
  alter vc1 dc = $&level
  let level = bits[2] * high
  alter vc2 dc = $&level
  let level = bits[3] * high
  alter vc3 dc = $&level
  let level = bits[4] * high
  alter vc4 dc = $&level
  let level = bits[5] * high
  alter vc5 dc = $&level
  let level = bits[6] * high
  alter vc6 dc = $&level
  op
  let const.trial = v(outp) - v(outn)
  destroy all
  if trial gt 0
    let bits[k] = 0
  end
  let k = k - 1
end
let code_c = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3] + 16 * bits[4] + 32 * bits[5] + 64 * bits[6]
let level = bits[0] * high
alter vc0 dc = $&level

* hold both codes with cal low
alter vcal dc = 0

* offset with the code held at 27 C, -40 C and 95 C
* A DC sweep of temperature from 27 C carries each point on from the last,
* ten steps each way. An op started from scratch at -40 C failed gmin and
* source stepping on 8 of the 20 dies of the twin-half-cell core
* (doc/notes/drift-cold-operating-point.md). A sweep that stops short of its
* end gives no figure, so the row fails.
op
let const.held_mv = (v(outp) - v(outn)) * 1000
let const.offset_mv = abs(held_mv)
destroy all
dc temp 27 -40 -6.7
let last = length(v(outp)) - 1
let const.cold_temp = "temp-sweep"[last]
if abs(cold_temp + 40) lt 1e-6
  let const.drift_cold_mv = abs(v(outp)[last] - v(outn)[last]) * 1000
  let const.cold_reached = 1
end
destroy all
dc temp 27 95 6.8
let last = length(v(outp)) - 1
let const.hot_temp = "temp-sweep"[last]
if abs(hot_temp - 95) lt 1e-6
  let const.drift_hot_mv = abs(v(outp)[last] - v(outn)[last]) * 1000
  let const.hot_reached = 1
end
destroy all

* back at 27 C, which must repeat offset_mv if the mismatch draw was kept
option temp=27
op
let const.offset_return_mv = abs(v(outp) - v(outn)) * 1000
let const.redraw_mv = abs((v(outp) - v(outn)) * 1000 - held_mv)
destroy all

echo "code_c = $&code_c"
echo "code_d = $&code_d"
echo "offset_before_mv = $&offset_before_mv"
echo "offset_mv = $&offset_mv"
echo "cold_temp = $&cold_temp"
echo "hot_temp = $&hot_temp"
if cold_reached
  echo "drift_cold_mv = $&drift_cold_mv"
end
if hot_reached
  echo "drift_hot_mv = $&drift_hot_mv"
end
echo "offset_return_mv = $&offset_return_mv"
echo "redraw_mv = $&redraw_mv"
.endc
.end
