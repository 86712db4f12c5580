Trim range at the lowest and highest codes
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

* codes 64, 0 and 127 in turn, 1 ns edges
Vcal calsrc 0 {vlogic}
Rcal calsrc cal 100
Rstrobe strobe 0 100
Vlow lowsrc 0 pwl(0 0 100n 0 101n {vlogic})
Vmsb msbsrc 0 pwl(0 {vlogic} 50n {vlogic} 51n 0 100n 0 101n {vlogic})
Rlow lowsrc code_lo 100
Rmsb msbsrc code6 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal strobe code_lo code_lo code_lo code_lo code_lo code_lo code6 comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
option method=gear
tran 50p 150n 0 100p
let vout = v(outp) - v(outn)
meas tran vmid avg vout from=40n to=50n
meas tran vbottom avg vout from=90n to=100n
meas tran vtop avg vout from=140n to=150n
let down = abs(vbottom - vmid) * 1000
let up = abs(vtop - vmid) * 1000
let range_mv = up
if down < up
  let range_mv = down
end
echo "low_shift_mv = $&down"
echo "high_shift_mv = $&up"
echo "range_mv = $&range_mv"
.endc
.end
