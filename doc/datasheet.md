# apace-quad datasheet

apace-quad multiplies two differential voltages on a 3.0 to 3.6 V supply. Y carries the signal and X sets the gain, and at full-scale X the gain from Y is 0 dB. A 7-bit trim, run once after reset by the on-chip controller, nulls the output offset at the X that is applied during the trim.

Every figure names its source. "Extracted" means a transistor simulation in which the four drawn blocks (the core with its Y converter, diode pair and quads, the X converter, the load and the cal switch) come from their extracted netlists, with the wire resistance that their layout scripts count added, and the bias, trim DAC, comparator and level shifters from their schematics. "Schematic" means a bench that contains no drawn block (comparator, level shifter). "Model" means the Python error model in model/, whose parameters the model bench fits from block simulations at the same corner. Unless a row says otherwise, the figures below were printed by the clean-clone CI run of commit f6cafd9 on 2026-12-24 (`.ci/run`, which calls `make test`), whose report is doc/runs/ci.md. Runs outside CI are make targets, recorded in doc/runs/. The corners are tt (3.3 V, 27 °C, vlogic 1.2 V), slow (ss, wcs resistors and HBTs, 3.0 V, −40 °C, vlogic 1.08 V) and fast (ff, bcs, 3.6 V, 95 °C, vlogic 1.32 V). Mismatch figures on transistors come from 20 fixed-seed samples, and those of the model from 500 fixed seeds.

## Operating conditions

| parameter | value |
|---|---|
| vcc | 3.0 to 3.6 V |
| vlogic | 1.08 to 1.32 V |
| temperature | −40 to 95 °C |
| iref | 50 µA into the pin |
| Y input common mode | vcc − 1.35 V to vcc − 1.25 V (centre vcc − 1.3 V) |
| largest Y input | 800 mVppd (twice FS) |
| X input common mode | vcc − 1.6 V |
| full scale (FS), each input | 400 mVppd (±200 mV differential) |
| output common mode | vcc − 1.24 V (power bench, tt) |
| output load | up to 100 fF on each output |
| clock | 50 MHz at vlogic levels |

The Y common-mode window is bounded below by the Y pair's Vce, which follows the common mode volt for volt, and above by the cal gates, whose NMOS halves lose gate drive as the common mode rises. The headroom and ac_y benches run at both edges of the window at every corner.

| figure at the window's edges | limit | vcc − 1.35 V | vcc − 1.25 V | source |
|---|---|---|---|---|
| largest npn13G2 Vce at 3.6 V, −40 °C and 95 °C, up to twice FS Y (V) | ≤ 1.6 | 1.591 (fast, 95 °C) | 1.535 (slow, −40 °C) | extracted, headroom bench, row vce_max_window |
| largest forward npn13G2 Vbc at 3.0 V and −40 °C, FS X and Y (V) | ≤ 0.3 | 0.208 (slow) | 0.208 (slow) | extracted, headroom bench, row saturation_window |
| cal series gate resistance, worst corner (Ω) | ≤ 200 | 94.6 (fast) | 137.4 (slow) | extracted, ac_y bench, row cal_switch_resistance_window |
| cal series gate resistance at ss, wcs, 95 °C, 3.0 V (Ω) | ≤ 200 | 129.7 | 181.3 | extracted, ac_y bench, row cal_switch_resistance_slow_hot |
| bandwidth at ss, wcs, 95 °C, 3.0 V (GHz) | ≥ 2 | 4.04 | 3.63 | extracted, ac_y bench, row bandwidth_slow_hot |

## Gain law

The output is

vout = RL · 4·vx·vy / (Rx·Ry·Iy) · α² · (1 − Ix/(β·Iy)) / (1 + Ix/(β·Iy))

where Rx and Ry are the converters' emitter-to-emitter resistances including both re, Iy = Ix = 2.5 mA, and the last factor is Traa's base-current correction (An Integrated Analog Multiplier Circuit, section "Effects of Base Currents"). RL is sized so that the law is vout = vx·vy/200 mV, that is K = 5 V⁻¹.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| K fitted on the 5 × 5 grid after the trim (V⁻¹) | 4.97 | 5.10 | 4.85 | extracted, grid bench (printed) |
| output at +FS X, 400 mVppd Y at 100 MHz after the trim (mV peak) | 187.1 | 192.8 | 181.2 | extracted, cal bench (printed) |
| DC gain from Y between ±FS at +FS X (V/V) | 0.9701 | 0.9999 | 0.9393 | extracted, model bench's top deck (printed) |
| the same gain from the model (V/V) | 0.9701 | 1.0010 | 0.9381 | model, model bench (printed) |
| model against transistors on that gain (%) | 0.00 | 0.11 | 0.13 | model bench, row model_gain (≤ 2 of the project's own) |
| the model's gain against the 0 dB law (%) | 2.99 | 0.10 | 6.19 | model bench, row model_gain_law (≤ 10 of the project's own) |
| worst error of the four points (±0.8 FS, ±0.8 FS) and (0, 0), share of 200 mV (%) | 0.85 | 1.15 | 2.51 | extracted, top bench, rows function and function_typical (≤ 10) |

RL is rppd, as the specification names the loads, and its length is set for a best-fit K of 5.0 V⁻¹ on the grid at tt. The tails come from the fixed iref, so the gain moves as 1/R with the resistor corner, and it falls with temperature because the re share of Rx and Ry grows with it. At the slow and fast corners process and temperature act in opposite directions. At the crossings where they act together the top bench runs as rows of its own:

| figure | limit | value | source |
|---|---|---|---|
| DC gain from Y between ±FS at +FS X, tt, −40 °C (V/V) | printed | 1.061 | extracted, ac_y bench, row gain_cold (stretch) |
| DC gain from Y between ±FS at +FS X, tt, 95 °C (V/V) | printed | 0.887 | extracted, ac_y bench, row gain_hot (stretch) |
| four-quadrant error at ss, wcs, 95 °C, 3.0 V (%) | ≤ 10 of the project's own | 9.54 | extracted, top bench, row function_slow_hot |
| four-quadrant error at ff, bcs, −40 °C, 3.6 V (%) | ≤ 10 of the project's own | 10.37, not met | extracted, top bench, row function_fast_cold, listed in signoff/pending |

At ff, bcs, −40 °C the full-scale gain is about 16% high, past the 15.6% that the function row allows at the (0.8 FS, 0.8 FS) points. Three attempts to meet it are recorded in doc/notes/load-gain-at-crossings.md. A gain-control loop around the block absorbs both the resistor corner and the drift. Note that ngspice's AC analysis with the npn13G2's self-heating on gives a small-signal gain from Y about 0.3 dB below the DC and transient gain at low frequency, while with self-heating off the two agree, so the AC run mishandles the thermal coupling (doc/notes/benches-ac-gain-below-dc.md). The ac_y bench's gain at 1 MHz is therefore not quoted as a gain.

Against X the gain follows vx/200 mV within 1.7% of unit gain at tt, with the code held at 64 and no trim (`make curves` on 2026-12-24, gain_x bench, extracted).

![Gain from Y against X at tt, extracted](plots/gain_x.png)

## Linearity and bandwidth

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| THD at 100 MHz after the trim, 400 mVppd Y, +FS X (dBc) | ≤ −40 | −49.6 | −52.3 | −47.3 | extracted, thd bench |
| grid nonlinearity within 80% FS after the trim (% of FS output) | ≤ 1 | 0.49 | 0.43 | 0.55 | extracted, grid bench |
| −3 dB bandwidth from Y at +FS X (GHz) | ≥ 2 | 4.75 | 5.09 | 4.32 | extracted, ac_y bench |
| −3 dB bandwidth at ss, wcs, 95 °C, 3.0 V, Y common mode vcc − 1.25 V to vcc − 1.35 V (GHz) | ≥ 2 of the project's own | | 3.63 to 4.04 | | extracted, ac_y bench, row bandwidth_slow_hot |
| peaking of the Y response (dB) | ≤ 1 | 0.11 | 0.14 | 0.11 | extracted, ac_y bench |

The THD is set by the Y converter's cubic term at m = 0.5. The ohmic resistances of the diode and quad arrays cancel to first order because Iy equals Ix, and the emitter nets are drawn Kelvin, so the diode-minus-quad wire imbalance is 0.35 Ω (0.46 Ω with high sheet resistance), as counted by layout/core.py. A cap_cmim of 10 × 10 µm across Ry places a zero that holds the bandwidth at the extracted core's wiring. The thd bench trims with the logic acting before the tone starts.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| THD at 100 MHz, 400 mVppd Y, +FS X, code 64 (dBc) | −49.6 | −52.3 | −47.3 | extracted, model bench's tone deck (printed) |
| the same THD from the model (dBc) | −49.9 | −53.3 | −47.4 | model, model bench (printed) |
| model against transistors on that THD (dB) | 0.33 | 0.97 | 0.18 | model bench, row model_thd (≤ 2) |
| THD at 20 MHz, the same drive, transistors (dBc) | −49.9 | −53.1 | −47.3 | extracted, model bench's tone deck (printed) |
| the same THD from the model (dBc) | −49.1 | −51.9 | −46.7 | model, model bench (printed) |
| model against transistors at 20 MHz (dB) | 0.80 | 1.22 | 0.59 | model bench, row model_thd_low (≤ 2 of the project's own) |
| gain from Y at 1 MHz, transistors (DC slope) and model | 0.983, 0.991 | 1.010, 1.018 | 0.956, 0.963 | extracted and model, model bench (printed) |
| gain from Y at 1 GHz, transistors (AC run with self-heating off) and model | 0.931, 0.934 | 0.981, 0.984 | 0.881, 0.884 | extracted and model, model bench (printed) |
| two-tone IM3, 95 and 105 MHz, 200 mVppd each, +FS X (dBc) | −52.4 | −55.9 | −49.8 | model, `make records` |

The model fits its DC sweeps with self-heating off and carries the self-heating of each array (Y pair, diodes, both quads, X pair, followers) with its own thermal lag, so it is held against the transistors at two tone frequencies where the heating acts differently (doc/error_model.md). At tt with −40 °C and 95 °C, which are not CI corners, the errors are 0.15 and 0.43 dB at 100 MHz and 1.25 and 0.55 dB at 20 MHz (`make records`). Against the input level at tt the model lies within 0.4 dB of the transistors from 200 to 600 mVppd, and within 2.0 dB at 50 mVppd, where the THD is below −83 dBc (doc/runs/records.md). The THD reaches −40.9 dBc at 600 mVppd, 1.5 times full scale, on transistors (`make curves`).

![THD at 100 MHz against the Y level at tt, extracted](plots/thd_level.png)

![Y response at tt, slow and fast, extracted](plots/y_response.png)

After every step of X or Y the output settles in two parts: most of it within a few nanoseconds, and a thermal tail of about 1% of the step with a time constant near 8 ns from the transistors' self-heating (grid bench, tt).

## Offset and trim

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| offset after trim at +FS X (mV) | ≤ 6 | 0.38 | 0.42 | 0.32 | extracted, cal bench |
| offset after trim, 20 samples, worst (mV) | ≤ 6 | 1.93 (0.99 rms) | | | extracted, cal bench |
| offset before trim, 20 samples (mV) | reported | 0.27 to 40.4, 16.0 rms | | | extracted, cal bench |
| offset after trim with 400 mVppd four-level drive on Y during the search (mV) | ≤ 6 | 0.38 | 0.43 (0.43 at 3.6 V) | 0.33 | extracted, cal_live bench |
| Y feedthrough at X = 0 below full-scale gain (dB) | ≥ 34 | 104.6 | 90.5 | 89.3 | extracted, cal bench |
| Y feedthrough, 20 samples, worst (dB) | ≥ 34 | 43.3 | | | extracted, cal bench |
| trim range, smaller of the shifts at codes 0 and 127 (mV) | ≥ 30, and ≥ 42 of the project's own | 56.0 | 64.2 | 46.8 | extracted, dac bench |
| half-step residual, at the mean step and at the MSB carry (mV) | ≤ 0.6 of the project's own | 0.45 | 0.51 | 0.37 | extracted, dac bench |
| offset at −40 °C after a 27 °C trim, code held, 20 samples, worst (mV) | ≤ 6 of the project's own | 1.20 | | | extracted, drift bench |
| offset at 95 °C after a 27 °C trim, code held, 20 samples, worst (mV) | ≤ 6 of the project's own | 2.07 | | | extracted, drift bench |
| offset at X = 0 after the +FS trim, 20 samples, worst (mV) | 6, stretch, not met | 12.98 (6.40 rms) | | | extracted, cal bench |
| offset at −FS X after the +FS trim, 20 samples, worst (mV) | 6, stretch, not met | 24.52 (12.83 rms) | | | extracted, cal bench |
| comparator offset sigma, 40 samples (mV) | ≤ 2 | 0.90 | | | schematic, comparator bench |
| comparator wrong decisions, ±0.3 mV alternating for 40 strobes | 0, of the project's own | 0 | 0 | 0 | schematic, alternating bench |
| trim time from reset release (ns) | ≤ 1000 | 385.3 | 385.3 | 385.3 | extracted, cal bench |

The step is about 0.88 mV at the output at tt, and the residual after the trim lies within half a step of the comparator's offset, because a unit sink on base_n shifts the scale by half a step during the search. The comparator bench reads its offset at the follower common mode (vcc − 1.24 V at tt, from a copy of the load), as the mean of the inputs at the deciding strobe and the strobe before it, on a 0.1 mV grid.

Rb is rsil, whose +3100 ppm/K nearly follows VT, so Rb·Idac tracks the mismatch ΔVbe that it cancels. The drift bench trims at 27 °C with the sign of the output standing in for the comparator, holds the code and reads the offset at −40 °C and 95 °C.

The trim acts on the diode bases, where the mismatch of the diodes and quads acts, so it also removes their offset at other X and the second harmonic that the same mismatch causes. Offsets that are constant at the output (load resistors, followers, the two quads against each other) are removed only at the X where the trim ran. That is why the offset at X = 0 and at −FS after a +FS trim is larger. An output trim at X = 0 would flatten the offset but move the quads' mutual mismatch into the second harmonic at every X, so it is not built. The planned twin-half-cell core, with a log-domain trim for each quad, would hold both.

The offset and feedthrough over the 20 samples at slow and fast, and THD after the trim over the 20 samples at tt, run outside CI (`make mismatch` on 2026-12-24, doc/runs/mismatch_cal.md and doc/runs/mismatch_thd.md, on the design of this datasheet).

| figure | limit | slow | fast | tt | source |
|---|---|---|---|---|---|
| offset after trim, 20 samples, worst (mV) | ≤ 6 | 1.65 | 2.03 | | extracted, cal bench, make mismatch |
| Y feedthrough, 20 samples, worst (dB) | ≥ 34 | 42.3 | 41.9 | | extracted, cal bench, make mismatch |
| offset at X = 0 after the +FS trim, 20 samples, worst (mV) | 6, stretch, not met | 13.25 | 12.64 | | extracted, cal bench, make mismatch |
| offset at −FS X after the +FS trim, 20 samples, worst (mV) | 6, stretch, not met | 25.48 | 23.60 | | extracted, cal bench, make mismatch |
| THD at 100 MHz after the trim, 20 samples, worst (dBc) | ≤ −40 | | | −45.1 | extracted, thd bench, make mismatch |

With 16 X pair instances a side the feedthrough at fast had been 33.3 dB on one sample. The X offset that sets it comes from the X pair's ΔVbe, which falls only with the number of instances (doc/notes/xconv-feedthrough-mismatch-fast.md).

### Trim on the model over 500 seeds

The model draws each die's mismatch with the kit's statistics (one 10% Is draw for each npn13G2 instance, sg13_hv threshold by gate area, and the sheet, width and length terms of every rppd and rsil resistor), runs the controller's search on it, and reads the offset and THD after the trim (`make records` on 2026-12-24, doc/runs/records.md). Each corner uses its own DAC table and comparator sigma, measured on transistors at that corner and written to model/trim_CORNER.csv by `make trim-params` (0.90, 0.82 and 0.98 mV over 40 samples at tt, slow and fast). Every die is trimmed again with the specification's 2 mV comparator sigma.

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| offset after the trim at +FS X, worst (mV) | ≤ 6 | 3.21 | 3.11 | 3.94 | model, the corner's comparator sigma |
| offset after the trim, sigma (mV) | | 0.95 | 0.89 | 1.02 | model, the corner's comparator sigma |
| THD at 100 MHz after the trim, worst (dBc) | ≤ −40 | −44.9 | −46.3 | −42.6 | model, the corner's comparator sigma |
| dies within 6 mV and −40 dBc | | 500 of 500 | 500 of 500 | 500 of 500 | model, the corner's comparator sigma |
| offset after the trim, worst (mV) | ≤ 6 | 7.69 | 8.14 | 7.67 | model, 2 mV comparator sigma |
| dies within 6 mV and −40 dBc | | 497 of 500 | 497 of 500 | 497 of 500 | model, 2 mV comparator sigma |
| offset at −40 °C, code of a 27 °C trim held, worst (mV) | ≤ 6 of the project's own | 4.14 | | | model, parameters fitted at tt and −40 °C |
| offset at 95 °C, code of a 27 °C trim held, worst (mV) | ≤ 6 of the project's own | 4.50 | | | model, parameters fitted at tt and 95 °C |

The model's drift figures hold each die's comparator offset, which the drift bench's do not. The worst of the 20 transistor samples after the trim at tt is given in the table above (cal bench).

![Offset before and after the trim over 500 seeds at tt, model](plots/trim_histogram.png)

After a +FS trim the offset grows as X moves away from +FS, because the quads' own mismatch against each other, the followers and the load resistors are not reached by the diode-base trim there. At X = 0 the quads give 5.2 mV of sigma each, the followers 2.0 mV and the load resistors 1.7 mV (model, tt).

| X | offset sigma, model (mV) | worst of 500, model (mV) | worst of 20 samples at tt, extracted (mV) |
|---|---|---|---|
| −FS | 15.6 | 52.2 | 24.52 (cal bench, CI) |
| −FS/2 | 11.9 | 40.0 | |
| 0 | 7.9 | 26.8 | 12.98 (cal bench, CI) |
| +FS/2 | 3.9 | 13.3 | |
| +FS | 0.95 | 3.2 | 1.93 (cal bench, CI) |

The model's sigma at X = 0 (7.9 mV) lies above the 6.4 mV rms of the 20 transistor samples, which is within the spread that 20 samples allow for a sigma (about ±16 % at one sigma).

The same trim leaves the THD growing as X falls, because the quads' mutual mismatch makes second harmonic that does not shrink with X while the fundamental does (400 mVppd on Y, 100 MHz).

| X after the +FS trim | worst, model, tt (dBc) | dies above −40 dBc, model, tt / slow / fast | 20 samples at tt, extracted |
|---|---|---|---|
| FS | −44.9 | 0 / 0 / 0 of 500 | worst −45.1 dBc, 0 of 20 above −40 (`make mismatch`, doc/runs/mismatch_thd.md) |
| FS/2 | −35.7 | 33 / 31 / 39 of 500 | worst −39.85 dBc, 3 of 20 above −40 (`make thd-half-x`, doc/runs/mismatch_thd_half_x.md) |
| FS/4 | −26.9 | 235 / 229 / 244 of 500 | not run |

At FS/2 the model puts 6.6 % of dies above −40 dBc and the 20 transistor samples 15 % (3 of 20). The twin-half-cell core is planned to hold the THD at every X.

## PAM4 eyes

The model carries the fitted Y response, each array's self-heating, a large-signal pole fitted from full-scale tones, and the input noise of the model bench's .noise point. A PRBS9 in PAM4 at 400 mVppd on Y with X at +FS gives these eyes (`make records`, doc/runs/records.md). The eye height is the smallest of the three eyes at the best sampling phase, and RLM is the ratio of level mismatch of IEEE Std 802.3, 120D.3.1.2.

| symbol rate (GBd) | eye height, tt (mV) | eye height, slow (mV) | eye height, fast (mV) | RLM, worst corner | source |
|---|---|---|---|---|---|
| 5 | 108.6 | 110.3 | 103.6 | 0.983 | model |
| 10 | 54.2 | 64.9 | 39.4 | 0.983 | model |
| 20 | closed (−87.8) | closed (−84.1) | closed (−91.5) | 0.982 | model |

The eye bench runs the whole circuit on transistors after its trim, with the first 256 symbols of the same sequence at 10 GBd, 24 ps edges (20 to 80 %) and 100 fF on each output, and reads the model at the same corner with the same drive (`make eye`, doc/runs/eye.md; CI judges tt).

| figure at 10 GBd | tt | slow | fast | source |
|---|---|---|---|---|
| eye height, transistors (mV) | 56.5 | 64.2 | 46.1 | extracted, eye bench |
| eye height, model (mV) | 46.7 | 58.5 | 34.7 | model, eye bench |
| model against transistors on the height (%) | 17.4 | 8.9 | 24.7 | eye bench, row eye_height_error (≤ 10 of the project's own), not met |
| RLM, transistors | 0.925 | 0.928 | 0.924 | extracted, eye bench |
| RLM, model | 0.960 | 0.958 | 0.961 | model, eye bench |
| model against transistors on RLM | 0.035 | 0.031 | 0.037 | eye bench, row eye_rlm_error (≤ 0.01 of the project's own), not met |
| trim code, trim time (ns) | 64, 385.3 | 64, 385.3 | 64, 385.3 | extracted, eye bench |

The transistors close their eye at full scale in the core, which the model matches only in part (doc/notes/eye-model-too-open.md). You should take 10 GBd eye heights from the transistors and read the model's eyes as an estimate within about 25 %. Both eye rows are listed in signoff/pending.

![PAM4 eye at 10 GBd at tt, model](plots/pam4_eye.png)

## Noise

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| input-referred noise at 100 MHz, +FS X (nV/√Hz) | ≤ 15 (stretch) | 13.0 | 14.2 | 12.2 | extracted, noise bench |

The figure is an estimate from .noise on the analog top with the code held at 64, because ngspice has no periodic noise analysis and the comparator and controller are idle after the trim. Rb is the largest single share, because its noise appears between the diode bases.

## Power and headroom

| figure | limit | value | source |
|---|---|---|---|
| power from vcc at 3.3 V, tt, after the trim (cal and strobe low, code held), comparator and bias included (mW) | ≤ 30 | 22.7 | extracted, power bench |
| power from vcc at 3.3 V, tt, during the trim (cal high, strobe high in every other 20 ns cycle) (mW) | ≤ 30 of the project's own | 23.1 | extracted, power bench |
| largest npn13G2 Vce at 3.6 V, −40 °C and 95 °C, up to twice FS Y, Y common mode vcc − 1.3 V (V) | ≤ 1.6 | 1.540 (fast, 95 °C) | extracted, headroom bench |
| largest forward npn13G2 Vbc at 3.0 V and −40 °C, FS X and Y (V) | ≤ 0.3 | 0.21 (slow) | extracted, headroom bench |

## Start-up and calibration

Hold rst_n low for at least 0.5 µs after vcc, vlogic and iref are up, because iref alone charges the bias net. rst_n is asserted asynchronously and released through a two-flop synchroniser, so the search leaves reset on a clock edge whatever the phase of the release. With X at +FS, the controller raises cal on the third rising clock edge after the release, holds code = 64 for 2 cycles and resolves bits 6 to 0 in 2 cycles each. It lowers cal after the last bit and raises done one cycle later, so the output has settled from the cal edge when done rises. The code and the comparator stay still after done. Y may carry signal during the trim: the yp series gate opens and both Y bases follow yn.

When the offset lies beyond the trim range, the search ends at code 0 or 127 and still raises done.

Inside the cal switch each cal line has its own two-stage buffer, matched to the other, so both lines switch with equal edges and the gate that closes does so before the other opens. A shunt copy on yp balances the charge that the switching gates inject into yp and yn. The comparator releases its strobe on the clock edge that lowers cal, and 1 pF filter capacitors at its gates take the charge that its input pair draws then, which otherwise reached the outputs as a 19 mV step at ff, −40 °C (doc/notes/comparator-release-kickback.md).

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| cal gate resistance, from the DC drop of the Y base current (Ω) | ≤ 200 of the project's own | 106 | 108 | 107 | extracted, ac_y bench |
| peak output step at cal exit against the trimmed output (mV) | ≤ 20 of the project's own | 2.3 | 1.7 | 3.9 | extracted, cal bench |
| the same step at ff, bcs, −40 °C, 3.6 V (mV) | ≤ 20 of the project's own | | | 3.4 | extracted, cal bench, row cal_exit_step_fast_cold |
| time from the fall of cal until the output stays within 1 mV (ns) | ≤ 20 of the project's own | 5.6 | 4.0 | 6.4 | extracted, cal bench |

| level shifter figure | limit | worst | where | source |
|---|---|---|---|---|
| slowest edge into the trim DAC's MSB pair (ns) | ≤ 5 | 3.63 | slow, 95 °C, 3.0 V | schematic, level_up bench |
| output swing (V) | ≥ 2.9 | 3.0 at 3.0 V | | schematic, level_up bench |

The crossings of the supply, temperature and resistor ranges that no sign-off corner reaches are recorded in doc/runs/crossings.md (`make crossings` on 2026-12-24, extracted, each block's shortest bench with the thd and top benches). Every row holds there except the four-quadrant error at ff, bcs, −40 °C, which reads 10.37% at 3.6 V and 11.70% at 3.0 V against 10% (see Gain law). The THD is −46.9 dBc at worst (ff, bcs, 95 °C, 3.0 V) and the bandwidth 3.86 GHz (ss, wcs, 95 °C, 3.0 V).

## Layout

Four blocks are drawn, each by its own short klayout.db script under layout/ from the kit's fixed npn13G2 cell and IHP's PCells, with shared helpers (via arrays, labels, the kit's cells, the resistance count) in layout/kit.py. `make gds` draws them, `make extracted` extracts them for capacitance with `signoff extract` and adds the wire resistance that each script counts (layout/wires.py), and `make layout-png` draws the pictures below. Each block is signed off on its own configuration of kind analog.

| block | script | area (µm²) | extracted wiring (fF) | LVS | own row | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|
| core | layout/core.py | 41,939 | 1218 | 111 devices, 11 ports | core_bandwidth, Y to the outputs through the load at +FS X (GHz), ≥ 4 | 11.38 | 12.51 | 10.29 |
| X converter | layout/xconv.py | 13,494 | 866 | 68 devices, 7 ports | xconv_gm, tail-current difference per volt of X between ±FS (mA/V), 7.8 to 9.6 | 8.26 | 8.08 | 8.43 |
| load | layout/load.py | 4,538 | 266 | 13 devices, 7 ports | load_bandwidth, quad collector current to the outputs into 100 fF (GHz), ≥ 3 | 3.71 | 3.49 | 3.94 |
| cal switch | layout/cal_switch.py | 1,999 | 134 | 18 devices, 8 ports | cal_switch_gate, series gate resistance at vcc − 1.25 V (Ω), ≤ 200 | 126.4 | 137.2 | 121.9 |

The matching that each block needs is drawn in:

- Core: the diode and quad arrays are interleaved in common centroid with dummies at the row ends, the Y pair and the Ry halves are mirrored, and the emitter nets are Kelvin with the same emitter metal on every instance.
- X converter: two rows of 32 instances in common centroid, the second row the complement of the first, with dummies at the row ends. The Rx halves sit at the array's centre, one turned by 180°, and the tails and side trunks follow the same symmetry.
- Load: the follower rows, the RL halves and the follower sinks are mirrored about the block's axis, with Rcm on the axis and dummies at the follower row ends.
- Cal switch: the series and shunt gates of ycp and ycn are mirrored about the Y pair's axis, with the two matched cal-line buffers beside them.

| script | counted wire resistance, typical (high) sheet | imbalance | limit in the script |
|---|---|---|---|
| layout/core.py | diode emitter nets 0.58 and 0.59 Ω, quad halves 0.24 Ω | 0.35 Ω (0.46 Ω) diode minus quad | 1 Ω |
| layout/xconv.py | X emitter nets xdeg_p and xdeg_n 0.762 Ω (1.143 Ω) | 0 Ω side to side, so no added X offset | 0.1 Ω (0.125 mV of X offset) |
| layout/load.py | follower emitter nets 0.244 Ω (0.483 Ω), RL top net 0.094 Ω (0.115 Ω) | 0 Ω side to side | 0.05 Ω |

The extraction has no wire resistance (capacitance only), so these counted resistances are inserted into each extracted netlist before the rows are simulated.

![Core layout](core_layout.png)

![X converter layout](xconv_layout.png)

![Load layout](load_layout.png)

![Cal switch layout](cal_switch_layout.png)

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

