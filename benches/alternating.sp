Comparator decisions on an input that alternates sign
.param level=0.3m iload=1.25m

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iref vcc iref 50u
Xbias vcc 0 iref nbias bias

* follower common mode from a copy of the load at the quads' balanced current
Icollp coll_p 0 {iload}
Icolln coll_n 0 {iload}
Xref vcc 0 nbias coll_p coll_n refp refn load
Crefp refp 0 100f
Crefn refn 0 100f

* input of +-level, changing sign 5 ns after each strobe falls, 50 ohm per side
* Strobe k (k = 0, 1, ...) rises at 30 ns + k * 20 ns and sees +level when k is odd.
Vdiff diff 0 pulse({-level} {level} 45n 200p 200p 19.8n 40n)
Bp inp_src 0 v = (v(refp) + v(refn)) / 2 + v(diff) / 2
Bn inn_src 0 v = (v(refp) + v(refn)) / 2 - v(diff) / 2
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
tran 100p 860n 0 500p
meas tran supply avg v(vcc) from=0 to=20n
let half = supply / 2

* read each decision just before the next strobe
* Strobe 0 is left out, because the SR latch has no defined state before it.
let wrong_decisions = 0
let counted = 0
let k = 1
while k le 40
  let sample_at = 30e-9 + k * 20e-9 + 19e-9
  meas tran decision find v(comp) at=$&sample_at
  let high = decision gt half
  let expected = k - 2 * floor(k / 2)
  if high ne expected
    let wrong_decisions = wrong_decisions + 1
  end
  let counted = counted + 1
  let k = k + 1
end
echo "strobes_counted = $&counted"
echo "wrong_decisions = $&wrong_decisions"
.endc
.end
