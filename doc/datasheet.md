# apace-quad datasheet

apace-quad multiplies two differential voltages on a 3.0 to 3.6 V supply. Y carries the signal and X sets the gain, and at full-scale X the gain from Y is 0 dB. A 7-bit trim, run once after reset by the on-chip controller, nulls the output offset at the X that is applied during the trim.

Unless a row says otherwise, the figures below were printed by the clean-clone CI run of commit fb30f60 on 2026-12-23 (`.ci/run`, which calls `make test`). In that run every bench of the analog top simulates the drawn core from its extracted netlist, with the emitter wire resistance that layout/core.py counts added, and every other block from its schematic. Such figures are marked "extracted core". Benches that contain no core (comparator, level shifter) are marked "schematic". No figure here comes from the Python error model, which is not built yet. The corners are tt (3.3 V, 27 °C, vlogic 1.2 V), slow (ss, wcs resistors and HBTs, 3.0 V, −40 °C, vlogic 1.08 V) and fast (ff, bcs, 3.6 V, 95 °C, vlogic 1.32 V). Mismatch figures come from 20 fixed-seed samples at tt.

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
| gain from Y at +FS X, 1 MHz (dB) | −0.00 | −0.31 | +0.18 | extracted core, ac_y bench |
| worst error of the four points (±0.8 FS, ±0.8 FS) and (0, 0), share of 200 mV (%) | 2.97 | 0.79 | 4.44 | extracted core, top bench |

The gain moves with the resistor corner because the tails come from the fixed iref, and about a third of RL is rsil to hold it over temperature.

## Linearity and bandwidth

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| THD at 100 MHz after the trim, 400 mVppd Y, +FS X (dBc) | ≤ −40 | −49.4 | −52.2 | −47.0 | extracted core, thd bench |
| grid nonlinearity within 80% FS after the trim (% of FS output) | ≤ 1 | 0.52 | 0.43 | 0.62 | extracted core, grid bench |
| −3 dB bandwidth from Y at +FS X (GHz) | ≥ 2 | 4.54 | 5.06 | 3.99 | extracted core, ac_y bench |
| peaking of the Y response (dB) | ≤ 1 | 0.14 | 0.25 | 0.14 | extracted core, ac_y bench |

The THD is set by the Y converter's cubic term at m = 0.5. The ohmic resistances of the diode and quad arrays cancel to first order because Iy equals Ix, and the emitter nets are drawn Kelvin, so the diode-minus-quad wire imbalance is 0.35 Ω (0.46 Ω with high sheet resistance), as counted by layout/core.py. A cap_cmim of 10 × 10 µm across Ry places a zero that holds the bandwidth at the extracted core's wiring. The thd bench trims with the logic acting before the tone starts.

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

The offset and feedthrough over the 20 samples at slow and fast, and THD after the trim over the 20 samples at tt, run outside CI. With the present 32-instance X pair the cal bench was run over the samples at slow and fast by `signoff sim benches/extra.toml cal --corner slow` (and `--corner fast`) on 2026-12-23. THD over the samples was last run by `make mismatch` on 2026-12-23 with the earlier 16-instance X pair (doc/runs/mismatch_thd.md), which changes the feedthrough but hardly the THD at +FS X. That make target has not been rerun since.

| figure | limit | slow | fast | tt | source |
|---|---|---|---|---|---|
| offset after trim, 20 samples, worst (mV) | ≤ 6 | 2.56 | 3.06 | | extracted core, cal bench, signoff sim of benches/extra.toml |
| Y feedthrough, 20 samples, worst (dB) | ≥ 34 | 41.5 | 38.6 | | extracted core, cal bench, signoff sim of benches/extra.toml |
| THD at 100 MHz after the trim, 20 samples, worst (dBc) | ≤ −40 | | | −45.5 | extracted core with the 16-instance X pair, thd bench, make mismatch |

With 16 X pair instances a side the feedthrough at fast was 33.3 dB on one sample (doc/runs/mismatch_cal.md). The X offset that sets it comes from the X pair's ΔVbe, which falls only with the number of instances (doc/notes/xconv-feedthrough-mismatch-fast.md).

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

Hold rst_n low for at least 0.5 µs after vcc, vlogic and iref are up, because iref alone charges the bias net. After rst_n rises with X at +FS, the controller raises cal, holds code = 64 for 4 cycles and resolves bits 6 to 0 in 2 cycles each. It lowers cal after the last bit and raises done one cycle later, so the output has settled from the cal edge when done rises. The code and the comparator stay still after done. Y may carry signal during the trim: the yp series gate opens and both Y bases follow yn.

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
