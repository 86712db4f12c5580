Model fit: analog top at +FS X, both trim codes at 64, with self-heating
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/apace_quad.spice
.include @ROOT@/benches/model_top_circuit.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* At tt with 95 C every point of the DC sweeps needed gmin stepping, and the
* last one ran out of the default 50 iterations.
option itl2=400

* cal gate resistances and each half's diode-base shift at codes 64
op
let gate_p = (v(yp) - v(xdut.ycp)) / i(vbasep)
let gate_n = (v(yn) - v(xdut.ycn)) / i(vbasen)
let gate_ohm = (gate_p + gate_n) / 2
let x_gate_p = (v(xp) - v(xdut.xcp)) / i(vxbasep)
let x_gate_n = (v(xn) - v(xdut.xcn)) / i(vxbasen)
let x_gate_ohm = (x_gate_p + x_gate_n) / 2
let base_shift_a = v(xdut.base_pa) - v(xdut.base_na)
let base_shift_b = v(xdut.base_pb) - v(xdut.base_nb)
echo "gate_ohm = $&gate_ohm"
echo "x_gate_ohm = $&x_gate_ohm"
echo "base_shift_a = $&base_shift_a"
echo "base_shift_b = $&base_shift_b"

* Vce of every npn13G2 array, both sides averaged, for its self-heating
* The halves are one drawing at the same currents, so half A stands for both
* where an array has one of each.
let coll_mid = (v(xdut.coll_p) + v(xdut.coll_n)) / 2
let y_pair_vce = (v(xdut.xcore.emit_pa) - v(xdut.xcore.ydeg_pa) + v(xdut.xcore.emit_na) - v(xdut.xcore.ydeg_na)) / 2
let diodes_vce = v(vcc) - (v(xdut.xcore.emit_pa) + v(xdut.xcore.emit_na)) / 2
let quad_a_vce = coll_mid - v(xdut.tail_w)
let quad_b_vce = coll_mid - v(xdut.tail_z)
let x_pair_vce = (v(xdut.tail_w) - v(xdut.xxconv.xdeg_p) + v(xdut.tail_z) - v(xdut.xxconv.xdeg_n)) / 2
let followers_vce = v(vcc) - (v(outp) + v(outn)) / 2
echo "y_pair_vce = $&y_pair_vce"
echo "diodes_vce = $&diodes_vce"
echo "quad_a_vce = $&quad_a_vce"
echo "quad_b_vce = $&quad_b_vce"
echo "x_pair_vce = $&x_pair_vce"
echo "followers_vce = $&followers_vce"

* DC transfer from Y
dc vyd -0.2 0.2 0.05
wrdata model_top_dc.txt v(outp) v(outn)

* input noise at 100 MHz
noise v(outp,outn) vyd lin 1 1e8 1e8
setplot noise1
let input_nv = inoise_spectrum * 1e9
echo "input_nv = $&input_nv"

* slope at Y = 0, the gain below the thermal pole
* ngspice's AC run with selft on gave 3.7 % less than this slope at 1 Hz at tt,
* and the same as it with selft off, so the low-frequency gain is read here.
dc vyd -0.01 0.01 0.01
wrdata model_top_slope.txt v(outp) v(outn)
.endc
.end
