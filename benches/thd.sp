THD at 100 MHz, 400 mVppd on Y, X at +FS
.include blocks/apace_quad.spice
.param ycm={vdd-1.2} xcm={vdd-1.6} fs=0.2 ftone=100e6

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u

* Y tone, balanced, 50 ohm per side
Vyp ysp 0 dc {ycm} sin({ycm} {fs/2} {ftone})
Vyn ysn 0 dc {ycm} sin({ycm} {-fs/2} {ftone})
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
Rstrobe strobe 0 100

Xdut vcc 0 vlogic iref yp yn xp xn outp outn cal strobe code_lo code_lo code_lo code_lo code_lo code_lo code6 comp apace_quad
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 70n 0 20p
wrdata thd_wave.txt v(outp) v(outn)
.endc
.end
