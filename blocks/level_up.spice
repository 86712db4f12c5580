* Level shifter, vlogic to vcc

.subckt level_up vcc vlogic vss in out outb

* Complement on vlogic
* Use thin-oxide devices here, because a thick-oxide PMOS hardly turns on at 1.08 V and -40 C.
Xinvp inb in vlogic vlogic sg13_lv_pmos w=2u l=0.13u ng=1
Xinvn inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Pull-downs, well above the cross-coupled PMOS at slow, -40 C, 3.6 V, 1.08 V
Xpulla nodea in vss vss sg13_hv_nmos w=16u l=0.45u ng=4
Xpullb nodeb inb vss vss sg13_hv_nmos w=16u l=0.45u ng=4

* Cross-coupled loads
* l = 2u rather than 3u, because at slow, 95 C and 3.0 V the weaker load left
* the falling output at 5.5 ns. The pull-downs still win at 3.6 V and -40 C.
Xloada nodea nodeb vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1
Xloadb nodeb nodea vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1

* Output inverters
* nodea falls when in is high, so out is its complement. The weak loads pull
* nodea up slowly, so the inverters trip low, near a third of vcc.
Xoutp out nodea vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xoutn out nodea vss vss sg13_hv_nmos w=8u l=0.45u ng=2
Xoutbp outb nodeb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
Xoutbn outb nodeb vss vss sg13_hv_nmos w=8u l=0.45u ng=2

.ends level_up
