THD at 100 MHz against the Y level, X at +FS, code held at 64
.include blocks/apace_quad.spice
.param ycm={vdd-1.3} xcm={vdd-1.6} fs=0.2 ftone=100e6 level_mv=400

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u

* Y tone of level_mv peak to peak, differential, 50 ohm per side
Vyd yd 0 dc 0 sin(0 {level_mv*0.5e-3} {ftone} 0)
Byp ysp 0 v = {ycm} + v(yd)/2
Byn ysn 0 v = {ycm} - v(yd)/2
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
set wr_singlescale
set wr_vecnames
option numdgt=9

* Run one tone at each level. Select KLU and gear again after every reset,
* which puts the default solver back. Each tone starts from the operating
* point, which converges on the extracted core with the supplies held at their
* DC values, unlike the ramped whole-circuit decks.
foreach level 50 100 200 300 400 600
  alterparam level_mv = $level
  reset
  option method=gear klu
  echo "tone of $level mVppd"
  tran 10p 71n 0 50p
  wrdata thd_level_{$level}.txt v(outp) v(outn)
  destroy all
end
.endc
.end
