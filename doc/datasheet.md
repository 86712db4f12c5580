# apace-quad datasheet

apace-quad multiplies two differential voltages on a 3.0 to 3.6 V supply. Y carries the signal and X sets the gain, and at full-scale X the gain from Y is 0 dB. A 7-bit trim, run once after reset by the on-chip controller, nulls the output offset at the X that is applied during the trim.

The figures in the tables below come from the transistor-level schematic with estimated wire loads, in the CI run of the first build on 2026-12-23, or, where a row says signoff sim, from single-bench runs during the trim work. They predate the drawn core, the Y common mode of vcc − 1.3 V and the new cal switch. The README's results table gives the figures on the extracted core. None is from the Python error model, which is not built yet. The corners are tt (3.3 V, 27 °C, vlogic 1.2 V), slow (ss, wcs resistors and HBTs, 3.0 V, −40 °C, vlogic 1.08 V) and fast (ff, bcs, 3.6 V, 95 °C, vlogic 1.32 V).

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
| K fitted on the 5 × 5 grid (V⁻¹) | 5.11 | 4.91 | 5.26 | schematic, grid bench |
| output at +FS X, 400 mVppd Y at 100 MHz (mV peak) | 197.2 | 190.1 | 201.6 | schematic, cal bench |
| worst error of the four points (±0.8 FS, ±0.8 FS) and (0, 0), share of 200 mV | 1.21 % | 1.56 % | 2.95 % | schematic, top bench |

## Linearity and bandwidth

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| THD at 100 MHz, 400 mVppd Y, +FS X (dBc) | ≤ −40 | −51.8 | −56.3 | −48.6 | schematic, thd bench |
| grid nonlinearity within 80% FS after trim (% of FS output) | ≤ 1 | 0.44 | 0.36 | 0.55 | schematic, grid bench |
| −3 dB bandwidth from Y at +FS X (GHz) | ≥ 2 | 3.14 | 2.87 | 3.26 | schematic, ac_y bench |
| peaking of the Y response (dB) | ≤ 1 | 0.14 | 0.17 | 0.13 | schematic, ac_y bench |

The THD is set by the Y converter's cubic term at m = 0.5. The array resistances of the diodes and quads cancel to first order because Iy equals Ix. After every step of X or Y the output settles in two parts: most of it within a few nanoseconds, and a thermal tail of about 1% of the step with a time constant near 8 ns from the transistors' self-heating (grid bench, tt).

## Offset and trim

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| offset after trim at +FS X (mV) | ≤ 6 | 0.40 (signoff sim) | 0.43 | 0.26 | schematic, cal bench |
| offset after trim, 20 mismatch samples, worst (mV) | ≤ 6 | 1.87 | | | schematic, cal bench in signoff sim |
| offset before trim, 20 mismatch samples (mV) | reported | 1.09 to 46.2, 17.2 rms | | | schematic, cal bench in signoff sim |
| offset after trim with 400 mVppd on Y during the search (mV) | ≤ 6 | 0.34 | 0.44 | 0.26 | schematic, cal_live bench |
| Y feedthrough at X = 0 below full-scale gain (dB) | ≥ 34 | 89.7 | 98.8 | 85.5 | schematic, cal bench |
| Y feedthrough, 20 mismatch samples, worst (dB) | ≥ 34 | 37.7 | | | schematic, cal bench in signoff sim |
| trim range, smaller of the shifts at codes 0 and 127 (mV) | ≥ 30, and ≥ 42 of the project's own | 50.6 | 54.6 | 44.4 | schematic, dac bench in signoff sim |
| half-step residual, at the mean step and at the MSB carry (mV) | ≤ 0.6 of the project's own | 0.40 | 0.44 | 0.35 | schematic, dac bench in signoff sim |
| offset at −40 °C after a 27 °C trim, code held, 20 mismatch samples, worst (mV) | ≤ 6 of the project's own | 1.53 | | | schematic, drift bench in signoff sim |
| offset at 95 °C after a 27 °C trim, code held, 20 mismatch samples, worst (mV) | ≤ 6 of the project's own | 2.05 | | | schematic, drift bench in signoff sim |
| comparator offset sigma, 40 samples (mV) | ≤ 2 | 0.95 | | | schematic, comparator bench in signoff sim |
| comparator wrong decisions, ±0.3 mV alternating for 40 strobes | 0, of the project's own | 0 | 0 | 0 | schematic, alternating bench in signoff sim |
| trim time from reset release (ns) | ≤ 1000 | 365 | 365 | 365 | schematic, cal bench |

The step is about 0.80 mV at the output at tt, and the residual after the trim lies within half a step of the comparator's offset, because a unit sink on base_n shifts the scale by half a step during the search. The comparator bench reads its offset at the follower common mode (vcc − 1.26 V at tt, from a copy of the load), as the mean of the inputs at the deciding strobe and the strobe before it, on a 0.1 mV grid.

Rb is rsil, whose +3100 ppm/K nearly follows VT, so Rb·Idac tracks the mismatch ΔVbe that it cancels. The drift bench trims at 27 °C with the sign of the output standing in for the comparator, holds the code and reads the offset at −40 °C and 95 °C. The drift left is not in proportion to the offset before trim (1.13 mV at −40 °C on a sample with 3.2 mV before trim), so part of it comes from offsets that do not scale as the trim does. Which blocks carry it has not been run apart. The trim acts on the diode bases, where the mismatch of the diodes and quads acts, so by the gain law it also removes their offset at other X and the second harmonic that the same mismatch causes. Neither has been simulated yet. Offsets that are constant at the output (load resistors, followers, the two quads against each other) are removed only at the X where the trim ran. The offset after a +FS trim at X = 0 and at −FS has not been simulated yet.

## Noise

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| input-referred noise at 100 MHz, +FS X (nV/√Hz) | ≤ 15 (stretch) | 13.6 | 14.9 | 12.6 | schematic, noise bench in signoff sim |

The figure is an estimate from .noise on the analog top with the code held at 64, because ngspice has no periodic noise analysis and the comparator and controller are idle after the trim. Rb is the largest single share, because its noise appears between the diode bases.

## Power and headroom

| figure | limit | value | source |
|---|---|---|---|
| power from vcc at 3.3 V, tt, after the trim (cal and strobe low, code held), comparator and bias included (mW) | ≤ 30 | 22.7 | schematic, power bench in signoff sim |
| power from vcc at 3.3 V, tt, during the trim (cal high, strobe high in every other 20 ns cycle) (mW) | ≤ 30 of the project's own | 23.2 | schematic, power bench in signoff sim |
| largest npn13G2 Vce at 3.6 V, −40 °C and 95 °C, up to twice FS Y (V) | ≤ 1.6 | 1.53 (slow, −40 °C) | schematic, headroom bench |
| largest forward npn13G2 Vbc at 3.0 V and −40 °C, FS X and Y (V) | ≤ 0.3 | 0.21 (slow) | schematic, headroom bench |

## Start-up and calibration

Hold rst_n low for at least 0.5 µs after vcc, vlogic and iref are up, because iref alone charges the bias net. After rst_n rises with X at +FS, the controller raises cal, holds code = 64 for 4 cycles, resolves bits 6 to 0 in 2 cycles each, lowers cal and raises done. The code and the comparator stay still after done. Y may carry signal during the trim: the yp series gate opens and both Y bases follow yn. The switching of the cal gates moves the output by up to about ±350 mV for a few nanoseconds at the start and at the end of the trim (top bench, tt).

When the offset lies beyond the trim range, the search ends at code 0 or 127 and still raises done.

| level shifter figure | limit | worst | where | source |
|---|---|---|---|---|
| slowest edge into the trim DAC's MSB pair (ns) | ≤ 5 | 4.26 | fast, 3.0 V | schematic, level_up bench at 3.0 and 3.6 V |
| output swing (V) | ≥ 2.9 | 3.0 at 3.0 V | | schematic, level_up bench |
