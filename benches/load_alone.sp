Load alone, collector current to output transimpedance
.param icoll=1.24m rquad=20k cquad=150f

* supply and bias unit
Vcc vcc 0 {vdd}
Iref vcc nbias 50u
Xref nbias nbias 0 0 sg13_hv_nmos w=20u l=2u ng=4

* quad collectors, sinks with finite output resistance and collector capacitance
Iqp coll_p 0 dc {icoll} ac 0.5
Iqn coll_n 0 dc {icoll} ac 0.5 180
Rqp coll_p vcc {rquad}
Rqn coll_n vcc {rquad}
Cqp coll_p 0 {cquad}
Cqn coll_n 0 {cquad}

Xdut vcc 0 nbias coll_p coll_n outp outn load
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
ac dec 40 1e6 30e9
let zt = mag(v(outp) - v(outn))
let zt_db = db(zt)
meas ac zt_ohm find zt at=1e6
meas ac low_db find zt_db at=1e6
let edge = low_db - 3
meas ac f3db when zt_db=$&edge fall=1
let bw = f3db / 1e9
echo "zt_ohm = $&zt_ohm"
echo "bw_ghz = $&bw"
.endc
.end
