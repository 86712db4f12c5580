Comparator offset at the follower output common mode
.param span=0.004 strobes=80 iload=1.25m

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u
Xbias vcc 0 iref nbias bias

* follower common mode from a copy of the load at the quads' balanced current
* The copy sees half of Ix on each side, as at a trimmed output, so the
* comparator sits at the followers' common mode at every corner.
Icollp coll_p 0 {iload}
Icolln coll_n 0 {iload}
Xref vcc 0 nbias coll_p coll_n refp refn load
Crefp refp 0 100f
Crefn refn 0 100f

* differential ramp from -span to +span in 0.1 mV steps, one per strobe, 50 ohm per side
Vramp ramp 0 pwl(0 {-span} 40n {-span} {40n+strobes*20n} {span})
Bp inp_src 0 v = (v(refp) + v(refn)) / 2 + v(ramp) / 2
Bn inn_src 0 v = (v(refp) + v(refn)) / 2 - v(ramp) / 2
Rinp inp_src inp 50
Rinn inn_src inn 50
Cinp inp 0 100f
Cinn inn 0 100f

* strobe at 50 MHz through the level shifter, 200 ps edges
Vstrobe strobe_src 0 pulse(0 {vlogic} 30n 200p 200p 9.8n 20n)
Rstrobe strobe_src strobe_lv 100
Xup vcc vlogic 0 strobe_lv strobe strobe_b level_up

* comparator into the level shifter that follows it in the top
Xdut vcc 0 nbias inp inn strobe comp comparator
Xdown vcc vlogic 0 comp comp_lv level_down

.control
option method=gear
* End the run once comp has risen past 2.8 V, above the half-supply crossing
* that the trip measure reads, because the strobes after it add nothing.
* A sample that never trips runs to the end and fails the trip measure.
* The stop waits until 49 ns because at fast the SR latch holds its start-up
* high state until about 40.5 ns, past the first strobe at 30 ns.
stop when time > 49n when v(comp) > 2.8
tran 100p 1680n 0 500p
meas tran supply avg v(vcc) from=0 to=20n
let incm = (v(inp) + v(inn)) / 2
meas tran common_mode avg incm from=20n to=30n
let half = supply / 2
let cm_below_vcc_v = supply - common_mode

* Look for the trip only after the first strobe, because the SR latch has
* no defined state at the operating point.
meas tran trip when v(comp)=$&half rise=1 td=35n

* input at the deciding strobe edge and at the strobe before it
* The offset lies between the two, so their mean is taken.
let deciding = 30.1e-9 + floor((trip - 30.1e-9) / 20e-9) * 20e-9
let previous = deciding - 20e-9
let vin = v(inp) - v(inn)
meas tran at_deciding find vin at=$&deciding
meas tran at_previous find vin at=$&previous
let offset_mv = (at_deciding + at_previous) / 2 * 1000
let step_mv = (at_deciding - at_previous) * 1000
echo "cm_below_vcc_v = $&cm_below_vcc_v"
echo "step_mv = $&step_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
