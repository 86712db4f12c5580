Input-referred noise at full gain and at half gain
.include blocks/apace_quad.spice
.param ycm={vdd-1.3} xcm={vdd-1.6} fs=0.2

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u

* Y drive, 50 ohm per side
Vycm ysn 0 {ycm}
Vyd ysp ysn dc 0 ac 1
Ryp ysp yp 50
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
Rxcal xcal 0 100
Rstrobe strobe 0 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal xcal strobe code_lo code_lo code_lo code_lo code_lo code_lo code6
+ code_lo code_lo code_lo code_lo code_lo code_lo code6 comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
noise v(outp,outn) vyd lin 1 1e8 1e8
setplot noise1
let input_nv = inoise_spectrum * 1e9
let output_nv = onoise_spectrum * 1e9
echo "output_nv = $&output_nv"
echo "input_nv = $&input_nv"

* again at FS/2 on X, where the halves' noise no longer cancels as much
let x_mid = (@vxp[dc] + @vxn[dc]) / 2
let x_half = (@vxp[dc] - @vxn[dc]) / 4
let x_high = x_mid + x_half
let x_low = x_mid - x_half
alter vxp dc = $&x_high
alter vxn dc = $&x_low
noise v(outp,outn) vyd lin 1 1e8 1e8
setplot noise2
let input_half_x_nv = inoise_spectrum * 1e9
echo "input_half_x_nv = $&input_half_x_nv"
.endc
.end
