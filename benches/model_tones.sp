Model check: tones on the analog top at +FS X, both trim codes at 64
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/apace_quad.spice
.include @ROOT@/benches/model_top_circuit.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* 100 MHz tone from the operating point
* Steps of 50 ps read the THD within 0.01 dB of 20 ps steps at tt, in half the time.
tran 10p 70n 0 50p
wrdata model_top_tran.txt v(outp) v(outn)

* 20 MHz tone, near the HBTs' thermal pole, with the same points a cycle
alterparam ftone=20e6
reset
tran 50p 250n 0 250p
wrdata model_top_low.txt v(outp) v(outn)
.endc
.end
