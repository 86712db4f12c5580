* Analog top at +FS X and both trim codes at 64, with its drives and loads
.param ycm={vdd-1.3} xcm={vdd-1.6} fs=0.2 ftone=100e6

Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u

* balanced Y drive, 50 ohm per side, with meters for the base currents
* Drive both sides because a single-ended tone moves the Y tails' drains
* and adds a second harmonic that the circuit does not have in use.
* Keep every DC level a plain source: source stepping does not scale B
* sources, and the operating point failed at fast with the common mode
* taken from v(vcc).
Vyd yd 0 dc 0 ac 1 sin(0 {fs} {ftone})
Vycm ycm_node 0 {ycm}
Eyp ysp ycm_node yd 0 0.5
Eyn ysn ycm_node yd 0 -0.5
Ryp ysp ypm 50
Ryn ysn ynm 50
Vbasep ypm yp 0
Vbasen ynm yn 0

* X at +FS, with meters for the base currents
Vxp xsp 0 {xcm+fs/2}
Vxn xsn 0 {xcm-fs/2}
Rxp xsp xpm 50
Rxn xsn xnm 50
Vxbasep xpm xp 0
Vxbasen xnm xn 0

* codes c and d at 64, no calibration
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
