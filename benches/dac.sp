Trim range, step and half-step residual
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

* common codes 64, 0, 127 and 63 with cal high, then 64 with cal low, 1 ns edges
* The difference code stays at 64 and xcal low.
Vcal calsrc 0 pwl(0 {vlogic} 200n {vlogic} 201n 0)
Rcal calsrc cal 100
Rstrobe strobe 0 100
Vlow lowsrc 0 pwl(0 0 100n 0 101n {vlogic} 200n {vlogic} 201n 0)
Vmsb msbsrc 0 pwl(0 {vlogic} 50n {vlogic} 51n 0 100n 0 101n {vlogic} 150n {vlogic} 151n 0 200n 0 201n {vlogic})
Rlow lowsrc code_lo 100
Rmsb msbsrc code6 100
Vhold hold_src 0 {vlogic}
Rhold_hi hold_src hold_hi 100
Rhold_lo hold_lo 0 100
Rxcal xcal 0 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal xcal strobe code_lo code_lo code_lo code_lo code_lo code_lo code6
+ hold_lo hold_lo hold_lo hold_lo hold_lo hold_lo hold_hi comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
* The default solver stopped on a timestep too small 0.93 ns into the run at
* slow once the X pair had 32 instances a side; KLU runs it at every corner.
option method=gear klu
tran 50p 250n 0 100p
let vout = v(outp) - v(outn)
meas tran vmid avg vout from=40n to=50n
meas tran vbottom avg vout from=90n to=100n
meas tran vtop avg vout from=140n to=150n
meas tran vbelow avg vout from=190n to=200n
meas tran vheld avg vout from=240n to=250n
let down = abs(vbottom - vmid) * 1000
let up = abs(vtop - vmid) * 1000
let range_mv = up
if down lt up
  let range_mv = down
end

* steps and the half-step unit
* The search leaves the output between the half step and the half step less
* one step, so the residual is the larger of the two at the mean step and at
* the MSB carry, the worst step of a binary DAC.
let lsb_mv = (vtop - vbottom) / 127 * 1000
let carry_step_mv = (vmid - vbelow) * 1000
let half_step_mv = (vheld - vmid) * 1000
let residual_mv = abs(half_step_mv)
let above = lsb_mv - half_step_mv
if above gt residual_mv
  let residual_mv = above
end
let above = carry_step_mv - half_step_mv
if above gt residual_mv
  let residual_mv = above
end
echo "low_shift_mv = $&down"
echo "high_shift_mv = $&up"
echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
echo "carry_step_mv = $&carry_step_mv"
echo "half_step_mv = $&half_step_mv"
echo "residual_mv = $&residual_mv"
.endc
.end
