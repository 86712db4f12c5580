Comparator offset at the follower output common mode
.param incm={vdd-1.2} span=0.006

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u
Xbias vcc 0 iref nbias bias

* differential ramp from -span to +span over 60 strobes, 50 ohm per side like the followers
Vcm cm 0 {incm}
Bp inp_src 0 v = v(cm) + v(ramp)/2
Bn inn_src 0 v = v(cm) - v(ramp)/2
Vramp ramp 0 pwl(0 {-span} 40n {-span} 1240n {span})
Rinp inp_src inp 50
Rinn inn_src inn 50
Cinp inp 0 100f
Cinn inn 0 100f

* strobe at 50 MHz through the level shifter, 200 ps edges
Vstrobe strobe_src 0 pulse(0 {vlogic} 30n 200p 200p 9.8n 20n)
Rstrobe strobe_src strobe_lv 100
Xup vcc vlogic 0 strobe_lv strobe strobe_b level_up

Xdut vcc 0 nbias inp inn strobe comp comparator
Cload comp 0 5f

.control
option method=gear
tran 100p 1260n 0 500p
meas tran supply avg v(vcc) from=0 to=20n
let half = supply / 2
* Look for the trip only after the first strobe, because the SR latch has
* no defined state at the operating point.
meas tran trip when v(comp)=$&half rise=1 td=35n
meas tran offset find v(ramp) at=trip
let offset_mv = offset * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
