Model fit: load alone
.include @HEADER@
.include @NETLIST@

Vcc vcc 0 {vdd}
Iref vcc iref 50u
Xbias vcc 0 iref nbias bias

* collector currents about the core's mean
Vid id 0 0
Bcp coll_p 0 i = 1.24m + v(id)/2
Bcn coll_n 0 i = 1.24m - v(id)/2
* meter on the load's supply, for the follower current
Vsupply vcc vcc_load 0
Xl vcc_load 0 nbias coll_p coll_n outp outn load
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* follower current of one side, the supply less both collector currents
op
let follower_current = (i(vsupply) - 2 * 1.24m) / 2
echo "follower_current = $&follower_current"

dc vid -1.5m 1.5m 0.25m
wrdata model_load.txt v(id) v(coll_p) v(coll_n) v(outp) v(outn)
.endc
.end
