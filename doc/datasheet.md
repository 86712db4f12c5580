# apace-quad datasheet

apace-quad multiplies two differential voltages on a 3.0 to 3.6 V supply. Y carries the signal and X sets the gain, and at full-scale X the gain from Y is 0 dB. A 7-bit trim, run once after reset by the on-chip controller, nulls the output offset at the X that is applied during the trim.

Every figure names its source. "Extracted core" means a transistor simulation in which the drawn core (Y converter, diode pair and quads) comes from its extracted netlist, with the emitter wire resistance that layout/core.py counts added, and every other block from its schematic. "Schematic" means a bench that contains no core (comparator, level shifter). "Model" means the Python error model in model/, whose parameters the model bench fits from block simulations at the same corner. Unless a row says otherwise, the figures below were printed by the clean-clone CI run of commit 3f14a21 on 2026-12-23 (`.ci/run`, which calls `make test`). Runs outside CI are make targets, recorded in doc/runs/. The corners are tt (3.3 V, 27 °C, vlogic 1.2 V), slow (ss, wcs resistors and HBTs, 3.0 V, −40 °C, vlogic 1.08 V) and fast (ff, bcs, 3.6 V, 95 °C, vlogic 1.32 V). Mismatch figures on transistors come from 20 fixed-seed samples, and those of the model from 500 fixed seeds.

## Operating conditions

| parameter | value |
|---|---|
| vcc | 3.0 to 3.6 V |
| vlogic | 1.08 to 1.32 V |
| temperature | −40 to 95 °C |
| iref | 50 µA into the pin |
| Y input common mode | vcc − 1.3 V |
| X input common mode | vcc − 1.6 V |
| full scale (FS), each input | 400 mVppd (±200 mV differential) |
| output common mode | vcc − 1.25 V (power bench, tt) |
| output load | up to 100 fF on each output |
| clock | 50 MHz at vlogic levels |

## Gain law

The output is

vout = RL · 4·vx·vy / (Rx·Ry·Iy) · α² · (1 − Ix/(β·Iy)) / (1 + Ix/(β·Iy))

where Rx and Ry are the converters' emitter-to-emitter resistances including both re, Iy = Ix = 2.5 mA, and the last factor is Traa's base-current correction (An Integrated Analog Multiplier Circuit, section "Effects of Base Currents"). RL is sized so that the law is vout = vx·vy/200 mV, that is K = 5 V⁻¹.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| K fitted on the 5 × 5 grid after the trim (V⁻¹) | 5.25 | 5.07 | 5.37 | extracted core, grid bench |
| output at +FS X, 400 mVppd Y at 100 MHz after the trim (mV peak) | 201.1 | 195.0 | 204.6 | extracted core, cal bench |
| DC gain from Y between ±FS at +FS X (V/V) | 1.0231 | 0.9941 | 1.0401 | extracted core, model bench's top deck |
| the same gain from the model (V/V) | 1.0233 | 0.9951 | 1.0392 | model, model bench |
| model against transistors on that gain (%) | 0.02 | 0.10 | 0.09 | model bench, row model_gain (≤ 2 of the project's own) |
| the model's gain against the 0 dB law (%) | 2.33 | 0.49 | 3.92 | model bench, row model_gain_law (≤ 10 of the project's own) |
| worst error of the four points (±0.8 FS, ±0.8 FS) and (0, 0), share of 200 mV (%) | 2.97 | 0.79 | 4.44 | extracted core, top bench, rows function and function_typical (≤ 10) |

The gain moves with the resistor corner because the tails come from the fixed iref, and about a third of RL is rsil to hold it over temperature. Note that ngspice's AC analysis gives a small-signal gain from Y about 0.3 dB below the DC and transient gain at low frequency (0.9998 against 1.0366 V/V at tt), which is taken to be the transistors' self-heating (doc/notes/benches-ac-gain-below-dc.md). The ac_y bench's gain at 1 MHz is therefore not quoted here as a gain.

Against X the gain follows vx/200 mV within 4.2% of unit gain at tt, with the code held at 64 and no trim (`make curves`, gain_x bench, extracted core).

![Gain from Y against X at tt, extracted core](plots/gain_x.png)

## Linearity and bandwidth

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| THD at 100 MHz after the trim, 400 mVppd Y, +FS X (dBc) | ≤ −40 | −49.4 | −52.2 | −47.0 | extracted core, thd bench |
| grid nonlinearity within 80% FS after the trim (% of FS output) | ≤ 1 | 0.52 | 0.43 | 0.62 | extracted core, grid bench |
| −3 dB bandwidth from Y at +FS X (GHz) | ≥ 2 | 4.54 | 5.06 | 3.99 | extracted core, ac_y bench |
| peaking of the Y response (dB) | ≤ 1 | 0.14 | 0.25 | 0.14 | extracted core, ac_y bench |

The THD is set by the Y converter's cubic term at m = 0.5. The ohmic resistances of the diode and quad arrays cancel to first order because Iy equals Ix, and the emitter nets are drawn Kelvin, so the diode-minus-quad wire imbalance is 0.35 Ω (0.46 Ω with high sheet resistance), as counted by layout/core.py. A cap_cmim of 10 × 10 µm across Ry places a zero that holds the bandwidth at the extracted core's wiring. The thd bench trims with the logic acting before the tone starts.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| THD at 100 MHz, 400 mVppd Y, +FS X, code 64 (dBc) | −49.6 | −52.4 | −47.1 | extracted core, model bench's top deck |
| the same THD from the model (dBc) | −48.6 | −50.8 | −46.7 | model, model bench |
| model against transistors on that THD (dB) | 0.96 | 1.66 | 0.45 | model bench, row model_thd (≤ 2) |
| two-tone IM3, 95 and 105 MHz, 200 mVppd each, +FS X (dBc) | −51.3 | −53.5 | −49.3 | model, `make records` |

The model's THD is 0.5 to 1.7 dB above the transistors', mostly in the third harmonic, because only the Y pair's self-heating is carried with its lag (doc/notes/model-self-heating.md). Against the input level at tt the model lies within 1.1 dB of the transistors from 50 to 600 mVppd (doc/runs/records.md). The THD reaches −40.8 dBc at 600 mVppd, 1.5 times full scale, on transistors.

![THD at 100 MHz against the Y level at tt, extracted core](plots/thd_level.png)

![Y response at tt, slow and fast, extracted core](plots/y_response.png)

After every step of X or Y the output settles in two parts: most of it within a few nanoseconds, and a thermal tail of about 1% of the step with a time constant near 8 ns from the transistors' self-heating (grid bench, tt).

## Offset and trim

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| offset after trim at +FS X (mV) | ≤ 6 | 0.40 | 0.42 | 0.36 | extracted core, cal bench |
| offset after trim, 20 samples, worst (mV) | ≤ 6 | 3.02 (1.27 rms) | | | extracted core, cal bench |
| offset before trim, 20 samples (mV) | reported | 0.59 to 29.0, 11.9 rms | | | extracted core, cal bench |
| offset after trim with 400 mVppd four-level drive on Y during the search (mV) | ≤ 6 | 0.40 | 0.42 (0.43 at 3.6 V) | 0.36 | extracted core, cal_live bench |
| Y feedthrough at X = 0 below full-scale gain (dB) | ≥ 34 | 90.9 | 86.1 | 93.5 | extracted core, cal bench |
| Y feedthrough, 20 samples, worst (dB) | ≥ 34 | 39.9 | | | extracted core, cal bench |
| trim range, smaller of the shifts at codes 0 and 127 (mV) | ≥ 30, and ≥ 42 of the project's own | 59.1 | 63.8 | 51.8 | extracted core, dac bench |
| half-step residual, at the mean step and at the MSB carry (mV) | ≤ 0.6 of the project's own | 0.47 | 0.51 | 0.41 | extracted core, dac bench |
| offset at −40 °C after a 27 °C trim, code held, 20 samples, worst (mV) | ≤ 6 of the project's own | 1.99 | | | extracted core, drift bench |
| offset at 95 °C after a 27 °C trim, code held, 20 samples, worst (mV) | ≤ 6 of the project's own | 1.81 | | | extracted core, drift bench |
| offset at X = 0 after the +FS trim, 20 samples, worst (mV) | 6, stretch, not met | 18.5 (10.6 rms) | | | extracted core, cal bench |
| offset at −FS X after the +FS trim, 20 samples, worst (mV) | 6, stretch, not met | 37.8 (21.7 rms) | | | extracted core, cal bench |
| comparator offset sigma, 40 samples (mV) | ≤ 2 | 0.99 | | | schematic, comparator bench |
| comparator wrong decisions, ±0.3 mV alternating for 40 strobes | 0, of the project's own | 0 | 0 | 0 | schematic, alternating bench |
| trim time from reset release (ns) | ≤ 1000 | 385.3 | 385.3 | 385.3 | extracted core, cal bench |

The step is about 0.94 mV at the output at tt, and the residual after the trim lies within half a step of the comparator's offset, because a unit sink on base_n shifts the scale by half a step during the search. The comparator bench reads its offset at the follower common mode (vcc − 1.26 V at tt, from a copy of the load), as the mean of the inputs at the deciding strobe and the strobe before it, on a 0.1 mV grid.

Rb is rsil, whose +3100 ppm/K nearly follows VT, so Rb·Idac tracks the mismatch ΔVbe that it cancels. The drift bench trims at 27 °C with the sign of the output standing in for the comparator, holds the code and reads the offset at −40 °C and 95 °C.

The trim acts on the diode bases, where the mismatch of the diodes and quads acts, so it also removes their offset at other X and the second harmonic that the same mismatch causes. Offsets that are constant at the output (load resistors, followers, the two quads against each other) are removed only at the X where the trim ran. That is why the offset at X = 0 and at −FS after a +FS trim is larger. A second, output-referred trim at X = 0 would remove it and is not built.

The offset and feedthrough over the 20 samples at slow and fast, and THD after the trim over the 20 samples at tt, run outside CI (`make mismatch` on 2026-12-23, doc/runs/mismatch_cal.md and doc/runs/mismatch_thd.md, with the present 32-instance X pair and the synchronised controller).

| figure | limit | slow | fast | tt | source |
|---|---|---|---|---|---|
| offset after trim, 20 samples, worst (mV) | ≤ 6 | 2.56 | 3.06 | | extracted core, cal bench, make mismatch |
| Y feedthrough, 20 samples, worst (dB) | ≥ 34 | 41.5 | 38.6 | | extracted core, cal bench, make mismatch |
| offset at X = 0 after the +FS trim, 20 samples, worst (mV) | 6, stretch, not met | 18.3 | 18.3 | | extracted core, cal bench, make mismatch |
| offset at −FS X after the +FS trim, 20 samples, worst (mV) | 6, stretch, not met | 37.8 | 37.8 | | extracted core, cal bench, make mismatch |
| THD at 100 MHz after the trim, 20 samples, worst (dBc) | ≤ −40 | | | −46.5 | extracted core, thd bench, make mismatch |

With 16 X pair instances a side the feedthrough at fast had been 33.3 dB on one sample. The X offset that sets it comes from the X pair's ΔVbe, which falls only with the number of instances (doc/notes/xconv-feedthrough-mismatch-fast.md).

### Trim on the model over 500 seeds

The model draws each die's mismatch with the kit's statistics (one 10% Is draw for each npn13G2 instance, sg13_hv threshold by gate area, rppd by area), runs the controller's search on it with the DAC codes measured on transistors at tt and a comparator offset of 0.99 mV sigma (the comparator bench), and reads the offset and THD after the trim (`make records` on 2026-12-23, doc/runs/records.md).

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| offset after the trim at +FS X, worst (mV) | ≤ 6 | 3.49 | 3.96 | 4.15 | model |
| offset after the trim, sigma (mV) | | 1.03 | 1.06 | 1.05 | model |
| THD at 100 MHz after the trim, worst (dBc) | ≤ −40 | −43.0 | −44.4 | −41.2 | model |
| dies with offset within 6 mV and THD within −40 dBc | | 500 of 500 | 500 of 500 | 500 of 500 | model |
| offset at −40 °C, code of a 27 °C trim held, worst (mV) | ≤ 6 of the project's own | 4.51 | | | model, parameters fitted at tt and −40 °C |
| offset at 95 °C, code of a 27 °C trim held, worst (mV) | ≤ 6 of the project's own | 4.70 | | | model, parameters fitted at tt and 95 °C |

The model's drift figures hold each die's comparator offset, which the drift bench's do not. The model's THD is 0.5 to 1.7 dB pessimistic against the transistors at the nominal die.

![Offset before and after the trim over 500 seeds at tt, model](plots/trim_histogram.png)

After a +FS trim the offset grows as X moves away from +FS, because the quads' own mismatch against each other, the followers and the load resistors are not reached by the diode-base trim there.

| X | offset sigma, model (mV) | worst of 500, model (mV) | worst of 20 samples at tt, extracted core (mV) |
|---|---|---|---|
| −FS | 16.3 | 54.7 | 37.8 (cal bench, CI) |
| −FS/2 | 12.5 | 41.8 | |
| 0 | 8.3 | 28.0 | 18.5 (cal bench, CI) |
| +FS/2 | 4.1 | 13.9 | |
| +FS | 1.0 | 3.5 | 3.02 (cal bench, CI) |

The model's sigma at X = 0 is about a fifth below the rms of the 20 transistor samples.

## PAM4 eyes

The model carries the fitted Y response and the input noise of the noise bench's .noise point. A PRBS9 in PAM4 at 400 mVppd on Y with X at +FS gives these eyes (`make records`, doc/runs/records.md). The inner eye height is the smallest of the three eyes at the best sampling phase, and RLM is the smallest level spacing over the mean spacing.

| symbol rate (GBd) | inner eye, tt (mV) | inner eye, slow (mV) | inner eye, fast (mV) | RLM, worst corner | source |
|---|---|---|---|---|---|
| 5 | 127.0 | 121.6 | 125.0 | 0.991 | model |
| 10 | 89.7 | 108.5 | 66.7 | 0.991 | model |
| 20 | closed (−76.2) | closed (−60.1) | closed (−98.3) | 0.988 | model |

![PAM4 eye at 10 GBd at tt, model](plots/pam4_eye.png)

## Noise

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| input-referred noise at 100 MHz, +FS X (nV/√Hz) | ≤ 15 (stretch) | 13.0 | 14.2 | 12.1 | extracted core, noise bench |

The figure is an estimate from .noise on the analog top with the code held at 64, because ngspice has no periodic noise analysis and the comparator and controller are idle after the trim. Rb is the largest single share, because its noise appears between the diode bases.

## Power and headroom

| figure | limit | value | source |
|---|---|---|---|
| power from vcc at 3.3 V, tt, after the trim (cal and strobe low, code held), comparator and bias included (mW) | ≤ 30 | 22.7 | extracted core, power bench |
| power from vcc at 3.3 V, tt, during the trim (cal high, strobe high in every other 20 ns cycle) (mW) | ≤ 30 of the project's own | 23.1 | extracted core, power bench |
| largest npn13G2 Vce at 3.6 V, −40 °C and 95 °C, up to twice FS Y (V) | ≤ 1.6 | 1.541 (fast, 95 °C) | extracted core, headroom bench |
| largest forward npn13G2 Vbc at 3.0 V and −40 °C, FS X and Y (V) | ≤ 0.3 | 0.21 (slow) | extracted core, headroom bench |

## Start-up and calibration

Hold rst_n low for at least 0.5 µs after vcc, vlogic and iref are up, because iref alone charges the bias net. rst_n is asserted asynchronously and released through a two-flop synchroniser, so the search leaves reset on a clock edge whatever the phase of the release. With X at +FS, the controller raises cal on the third rising clock edge after the release, holds code = 64 for 2 cycles and resolves bits 6 to 0 in 2 cycles each. It lowers cal after the last bit and raises done one cycle later, so the output has settled from the cal edge when done rises. The code and the comparator stay still after done. Y may carry signal during the trim: the yp series gate opens and both Y bases follow yn.

When the offset lies beyond the trim range, the search ends at code 0 or 127 and still raises done.

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| cal gate resistance, from the DC drop of the Y base current (Ω) | ≤ 200 of the project's own | 132 | 144 | 127 | extracted core, ac_y bench |
| peak output step at cal exit against the trimmed output (mV) | ≤ 20 of the project's own | 5.3 | 4.9 | 8.9 | extracted core, cal bench |
| time from the fall of cal until the output stays within 1 mV (ns) | ≤ 20 of the project's own | 5.8 | 5.2 | 6.0 | extracted core, cal bench |

| level shifter figure | limit | worst | where | source |
|---|---|---|---|---|
| slowest edge into the trim DAC's MSB pair (ns) | ≤ 5 | 3.63 | slow, 95 °C, 3.0 V | schematic, level_up bench |
| output swing (V) | ≥ 2.9 | 3.0 at 3.0 V | | schematic, level_up bench |

The crossings of the supply, temperature and resistor ranges that no sign-off corner reaches are recorded in doc/runs/crossings.md (`make crossings`, run before the last changes to the benches' clock start, step cap and solver, and to the X pair).

## Controller

The calibration controller (rtl/calibration_logic.sv) runs inside ngspice through d_cosim in every bench that trims. Its own benches run in Icarus and through the kit's stock OpenROAD flow.

| figure | limit | value | source |
|---|---|---|---|
| failures of the self-checking bench (trim model decisions for 512 seeds and 9 fixed offsets, release at 521 clock phases, and the random-case bench) | 0 | 0 | logic bench, Icarus |
| unknown outputs after reset | 0 | 0 | logic bench, Icarus |
| violations after detailed routing | 0 | 0 | flow bench |
| worst setup or hold slack at the slow Liberty corner (1.08 V, 125 °C), 5% derate (ns) | ≥ 0 | 0.29 | flow bench |
| worst setup or hold slack at the fast Liberty corner (1.32 V, −40 °C), 5% derate (ns) | ≥ 0 | 0.12 | flow bench |

The flow (flow/run.sh, `make flow`) runs synthesis to the final layout at a 50 MHz clock with CORNERS = slow fast, and then reads each corner's worst slack with only that corner's Liberty loaded and the routed wires extracted. Hold is the binding check at both corners. The flow's own LVS step is not run.

