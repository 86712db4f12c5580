Core alone, Y to output response at +FS X
.include blocks/load.spice
.param ycm={vdd-1.3} iy=2.5m ix=2.5m mx=0.5 itrim=460u

* supply and bias unit
Vcc vcc 0 {vdd}
Iref vcc nbias 50u
Xref nbias nbias 0 0 sg13_hv_nmos w=20u l=2u ng=4

* balanced Y drive, 50 ohm per side
Vyp ysp 0 dc {ycm} ac 0.5
Vyn ysn 0 dc {ycm} ac 0.5 180
Ryp ysp ycp 50
Ryn ysn ycn 50

* quad tails at +FS X, sinks with 20 kohm output resistance
Itw tail_w 0 {ix*(1+mx)/2}
Rtw tail_w 0 20k
Itz tail_z 0 {ix*(1-mx)/2}
Rtz tail_z 0 20k

* both trim DACs at mid code on every diode base
* Each base takes about 64 units of 3.6 uA from the common section and 64 from
* the difference section.
Itpa base_pa 0 {itrim}
Rtpa base_pa 0 100k
Itna base_na 0 {itrim}
Rtna base_na 0 100k
Itpb base_pb 0 {itrim}
Rtpb base_pb 0 100k
Itnb base_nb 0 {itrim}
Rtnb base_nb 0 100k

Xdut vcc 0 ycp ycn nbias base_pa base_na base_pb base_nb tail_w tail_z coll_p coll_n core
Xload vcc 0 nbias coll_p coll_n outp outn load
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
ac dec 40 1e6 30e9
let gain_db = db(v(outp) - v(outn))
meas ac low_db find gain_db at=1e6
meas ac peak_db max gain_db
let edge = low_db - 3
meas ac f3db when gain_db=$&edge fall=1
let bw = f3db / 1e9
let peaking = peak_db - low_db
echo "gain_db = $&low_db"
echo "bw_ghz = $&bw"
echo "peaking_db = $&peaking"
.endc
.end
