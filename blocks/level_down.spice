* Level shifter, vcc to vlogic

.subckt level_down vcc vlogic vss in out

* Complement on vcc
Xinvp inb in vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xinvn inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* Thick-oxide pull-downs driven at vcc
Xpulla nodea in vss vss sg13_hv_nmos w=2u l=0.45u ng=1
Xpullb nodeb inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* Cross-coupled loads on vlogic
* Their drains never rise above vlogic, so thin-oxide devices are safe and turn on fully at 1.08 V.
Xloada nodea nodeb vlogic vlogic sg13_lv_pmos w=0.5u l=0.5u ng=1
Xloadb nodeb nodea vlogic vlogic sg13_lv_pmos w=0.5u l=0.5u ng=1

* Output inverter
* nodea falls when in is high, so out is its complement.
Xoutp out nodea vlogic vlogic sg13_lv_pmos w=2u l=0.13u ng=1
Xoutn out nodea vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends level_down
