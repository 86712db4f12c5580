Headroom of every npn13G2 at full scale and twice full-scale Y
.include blocks/apace_quad.spice
.param ydrop=1.3 ycm={vdd-ydrop} xcm={vdd-1.6} fs=0.2

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u

* balanced Y and X drives from one control voltage each, 50 ohm per side
Vyctl yctl 0 0
Vxctl xctl 0 0
Byp ysp 0 v = {ycm} + v(yctl)/2
Byn ysn 0 v = {ycm} - v(yctl)/2
Bxp xsp 0 v = {xcm} + v(xctl)/2
Bxn xsn 0 v = {xcm} - v(xctl)/2
Ryp ysp yp 50
Ryn ysn yn 50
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
set filetype=ascii
alter vxctl dc=0.2
dc vyctl -0.4 0.4 0.02
write headroom_xpos.raw
alter vxctl dc=-0.2
dc vyctl -0.4 0.4 0.02
write headroom_xneg.raw
.endc
.end
