# apace-quad datasheet

apace-quad multiplies two differential voltages on a 3.0 to 3.6 V supply. Y carries the signal and X sets the gain, and at full-scale X the gain from Y is 0 dB. The core is split into twin half cells, each with its own Y converter half, diode pair and quad. A trim, run once after reset by the on-chip controller, sets a difference code between the halves at X = 0 and a common code at the X that is applied during the trim, so the output offset and the second harmonic that the log-domain offsets cause stay small at every gain from FS/2 to FS.

Every figure names its source. "Extracted" means a transistor simulation in which the four drawn blocks (the core with its Y converter halves, diode pairs and quads, the X converter, the load and the cal switch) come from their extracted netlists, with the wire resistance that their layout scripts count added, and the bias, trim DACs, comparator and level shifters from their schematics. "Schematic" means a bench that contains no drawn block (comparator, level shifter), or a design run named as such. "Model" means the Python error model in model/, whose parameters the model bench fits from block simulations at the same corner. Figures without a make target come from the clean-clone CI run of commit ce8fb3f on 2026-12-25 (`.ci/run`, which calls `make test`), written up in doc/runs/ci.md. Figures given with a make target or a design run name that run. Runs outside CI are make targets, recorded in doc/runs/. The corners are tt (3.3 V, 27 °C, vlogic 1.2 V), slow (ss, wcs resistors and HBTs, 3.0 V, −40 °C, vlogic 1.08 V) and fast (ff, bcs, 3.6 V, 95 °C, vlogic 1.32 V). Mismatch figures on transistors come from 20 fixed-seed samples, and those of the model from 500 fixed seeds.

## Operating conditions

| parameter | value |
|---|---|
| vcc | 3.0 to 3.6 V |
| vlogic | 1.08 to 1.32 V |
| temperature | −40 to 95 °C |
| iref | 50 µA into the pin |
| Y input common mode | vcc − 1.35 V to vcc − 1.25 V (centre vcc − 1.3 V) |
| Y source impedance | 50 Ω on each pin, which the bandwidth figures assume (a higher source impedance lowers the bandwidth) |
| largest Y input | 800 mVppd (twice FS) |
| X input common mode | vcc − 1.6 V |
| full scale (FS), each input | 400 mVppd (±200 mV differential) |
| output common mode | about vcc − 1.19 V (power bench, tt, schematic design run with 16 followers a side) |
| output load | up to 100 fF on each output |
| clock | 50 MHz at vlogic levels |
| X range with the offset and THD limits held after the trim | FS/2 to FS (figures at FS/4 are printed) |

The Y common-mode window is bounded below by the Y pair's Vce, which follows the common mode volt for volt, and above by the cal gates, whose NMOS halves lose gate drive as the common mode rises. The headroom and ac_y benches run at both edges of the window at every corner.

| figure at the window's edges | limit | vcc − 1.35 V | vcc − 1.25 V | source |
|---|---|---|---|---|
| largest npn13G2 Vce at 3.6 V, −40 °C and 95 °C, up to twice FS Y (V) | ≤ 1.6 | 1.54 (fast, −40 °C) | 1.52 (slow, −40 °C) | extracted, headroom bench, row vce_max_window |
| largest forward npn13G2 Vbc at 3.0 V and −40 °C, FS X and Y (V) | ≤ 0.3 | 0.211 (slow) | 0.211 (slow) | extracted, headroom bench, row saturation_window |
| cal series gate resistance, worst corner (Ω) | ≤ 200 | 94.6 (fast) | 137 (slow) | extracted, ac_y bench, row cal_switch_resistance_window |
| cal series gate resistance at ss, wcs, 95 °C, 3.0 V (Ω) | ≤ 200 | 130 | 181 | extracted, ac_y bench, row cal_switch_resistance_slow_hot |
| bandwidth at ss, wcs, 95 °C, 3.0 V (GHz) | ≥ 2 | 3.24 | 2.83 | extracted, ac_y bench, row bandwidth_slow_hot |

## Gain law

Each half cell has its own Y converter half (Ry of 560 Ω, tails of 0.625 mA) whose currents drive its own diode pair, and each quad is driven by one half's log voltage. Quad A sits on the X converter's tail_w and quad B on tail_z, with its collectors crossed, so the two halves add as the two quads of Traa's cell (An Integrated Analog Multiplier Circuit, section "Basic Principle"). With the halves equal, the output is

vout = RL · 4·vx·vy / (Rx·Ry·Iy) · α² / ((1 + 2·Iw/((β+1)·Ih)) · (1 + 2·Iz/((β+1)·Ih)))

where Rx is the X converter's and Ry the whole Y side's emitter-to-emitter resistance including both re (each half's Ry is twice that at half the current), Iy = Ix = 2.5 mA, Ih = Iy/2 is one half's Y current, and the last factor is Traa's base-current correction (section "Effects of Base Currents") written for a half that carries only its own quad's base current. RL is sized so that the law is vout = vx·vy/200 mV, that is K = 5 V⁻¹.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| worst error of the four points (±0.8 FS, ±0.8 FS) and (0, 0), share of 200 mV (%) | 0.677 | 2.95 | 2.27 | extracted, top bench, rows function and function_typical (≤ 10) |
| model against transistors on the DC gain from Y between ±FS at +FS X (%) | 0.383 | 0.428 | 0.337 | model bench, row model_gain (≤ 2 of the project's own) |
| the model's gain against the 0 dB law (%) | 1.51 | 2.34 | 5.22 | model bench, row model_gain_law (≤ 10 of the project's own) |

RL is rppd, as the specification names the loads, and its length is set for a DC gain near 0.976 from Y at +FS X at tt, as the single core had. The tails come from the fixed iref, so the gain moves as 1/R with the resistor corner, and it falls with temperature because the re share of Rx and Ry grows with it. At the slow and fast corners process and temperature act in opposite directions. At the crossings where they act together the top bench runs as rows of its own:

| figure | limit | value | source |
|---|---|---|---|
| DC gain from Y between ±FS at +FS X, tt, −40 °C (V/V) | printed | 1.07 | extracted, ac_y bench, row gain_cold (stretch) |
| DC gain from Y between ±FS at +FS X, tt, 95 °C (V/V) | printed | 0.897 | extracted, ac_y bench, row gain_hot (stretch) |
| four-quadrant error at ss, wcs, 95 °C, 3.0 V (%) | ≤ 10 of the project's own | 9.05 | extracted, top bench, row function_slow_hot |
| four-quadrant error at ff, bcs, −40 °C, 3.6 V (%) | ≤ 10 of the project's own | 11.0, not met | extracted, top bench, row function_fast_cold, listed in signoff/pending |

At ff, bcs, −40 °C the full-scale gain is well above the law, past what the function row allows at the (0.8 FS, 0.8 FS) points. Three attempts to meet it on the single core are recorded in doc/notes/load-gain-at-crossings.md. A gain-control loop around the block absorbs both the resistor corner and the drift. Note that ngspice's AC analysis with the npn13G2's self-heating on gives a small-signal gain from Y about 0.3 dB below the DC and transient gain at low frequency, while with self-heating off the two agree (doc/notes/benches-ac-gain-below-dc.md). The ac_y bench's gain at 1 MHz is therefore not quoted as a gain.

The gain against X (`make curves`, doc/runs/curves.md) and the crossings (`make crossings`, doc/runs/crossings.md) were not rerun on the twin-half-cell core, and their records and plots are those of the single core.

## Linearity and bandwidth

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| THD at 100 MHz after the trim, 400 mVppd Y, +FS X (dBc) | ≤ −40 | −49.1 | −51.5 | −46.8 | extracted, thd bench |
| grid nonlinearity within 80% FS after the trim (% of FS output) | ≤ 1 | 0.823 | 0.822 | 0.834 | extracted, grid bench |
| −3 dB bandwidth from Y at +FS X (GHz) | ≥ 2 | 3.92 | 4.28 | 3.51 | extracted, ac_y bench |
| −3 dB bandwidth at ss, wcs, 95 °C, 3.0 V, Y common mode vcc − 1.25 V (GHz) | ≥ 2 of the project's own | | 2.83 | | extracted, ac_y bench, row bandwidth_slow_hot |
| peaking of the Y response (dB) | ≤ 1 | 0.0326 | 0.180 | 0.0261 | extracted, ac_y bench |
| model against transistors on THD at 100 MHz (dB) | ≤ 2 | 0.504 | 1.53 | 0.211 | model bench, row model_thd |
| model against transistors on THD at 20 MHz (dB) | ≤ 2 of the project's own | 0.781 | 1.27 | 0.527 | model bench, row model_thd_low |

The THD is set by each Y converter half's cubic term at m = 0.5. The ohmic resistances of the diode and quad arrays cancel to first order because Iy equals Ix and each half's diodes carry the same current per instance as the single core's did, and the emitter nets are drawn Kelvin in each half, so the diode-minus-quad wire imbalance is 0.41 Ω in half A and 0.45 Ω in half B (0.62 and 0.67 Ω with high sheet resistance), as counted by layout/core.py. A cap_cmim of 7 × 10 µm across each half's Ry places the zero that holds the bandwidth against the extracted core's wiring (doc/notes/core-twin-bandwidth-extracted.md). The thd bench trims with the logic acting before the tone starts.

The model fits its DC sweeps with self-heating off and carries the self-heating of each array with its own thermal lag, so it is held against the transistors at two tone frequencies where the heating acts differently (doc/error_model.md). The records on the model (two-tone IM3, THD against X) are in doc/runs/records.md.

After every step of X or Y the output settles in two parts: most of it within a few nanoseconds, and a thermal tail of about 1% of the step with a time constant near 8 ns from the transistors' self-heating (grid bench, tt).

## Offset and trim

The output offset is close to a straight line in X. Each half's trim DAC steers its sink currents between that half's diode bases through Rb (17.7 Ω rsil), so it acts in the log domain where the diode and quad mismatch acts. The difference code moves half A up and half B down, which moves the output by the same amount at every X. The common code moves both halves together, which moves the output in proportion to X. The controller resolves the difference code at X = 0 and then the common code at the applied X, so the line is nulled at both points and the offset that remains is about the comparator's offset at every X.

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| offset after trim at +FS X (mV) | ≤ 6 | 0.307 | 0.372 | 0.247 | extracted, cal bench |
| offset after trim at +FS X, 20 samples, worst (rms) (mV) | ≤ 6 | 2.73 (1.18) | 2.28 (1.12) | 2.90 (1.28) | extracted, cal bench (slow and fast: `make mismatch-cal`) |
| offset at X = 0 after the trim, 20 samples, worst (rms) (mV) | ≤ 6 of the project's own | 2.88 (1.39) | 2.03 (1.12) | 2.48 (1.16) | extracted, cal bench, row offset_zero_x |
| offset at −FS X after the trim, 20 samples, worst (rms) (mV) | ≤ 6 of the project's own | 3.15 (1.64) | 2.60 (1.22) | 1.96 (1.02) | extracted, cal bench, row offset_negative_x |
| offset before trim, 20 samples, range (rms) (mV) | reported | 0.797 to 33.1 (14.3) | 0.525 to 34.9 (15.2) | 0.941 to 31.2 (13.4) | extracted, cal bench |
| offset after trim with 400 mVppd four-level drive on Y during the search (mV) | ≤ 6 | 0.198 | 0.232 (0.259 at 3.6 V) | 0.162 | extracted, cal_live bench |
| Y feedthrough at X = 0 below full-scale gain (dB) | ≥ 34 | 63.4 | 61.4 | 65.3 | extracted, cal bench |
| Y feedthrough, 20 samples, worst (dB) | ≥ 34 | 40.2 | 39.9 | 39.8 | extracted, cal bench |
| common-code range at +FS X, smaller of the shifts at codes 0 and 127 (mV) | ≥ 30, and ≥ 42 of the project's own | 56.4 | 64.7 | 47.0 | extracted, dac bench |
| half-step residual, at the mean step and at the MSB carry (mV) | ≤ 0.6 of the project's own | 0.449 | 0.516 | 0.374 | extracted, dac bench |
| offset at −40 °C after a 27 °C trim, codes held, 20 samples, worst (mV) | ≤ 6 of the project's own | 1.08 | | | extracted, drift bench |
| offset at 95 °C after a 27 °C trim, codes held, 20 samples, worst (mV) | ≤ 6 of the project's own | 0.933 | | | extracted, drift bench |
| comparator offset sigma, 40 samples (mV) | ≤ 2, and ≤ 1 of the project's own | 0.833 | | | schematic, comparator bench, rows comparator_offset and comparator_offset_trim |
| comparator wrong decisions, ±0.3 mV alternating for 40 strobes | 0, of the project's own | 0 | 0 | 0 | schematic, alternating bench |
| trim time from reset release (ns) | ≤ 1000 | 725 | 725 | 725 | extracted, cal bench |

The common code's step is about 0.9 mV at the output at +FS at tt, and the difference code's step, which acts on both quads' whole tail currents, is about 1.4 mV at every X. Over the whole code the difference code reaches −91 to +90 mV at tt, −107 to +106 mV at slow and −74 to +73 mV at fast, against −57 to +56 mV, −66 to +65 mV and −48 to +47 mV for the common code (`make trim-params` of 2026-12-25, extracted, model/trim_*.csv). While cal is high a unit sink on each half's base_n shifts the common scale by half a step, and while xcal is high a unit on the difference section does the same for the difference scale, so each search's residual lies within half a step of the comparator's offset. The drift bench trims at 27 °C with the sign of the output standing in for the comparator, holds both codes and reads the offset at −40 °C and 95 °C.

The 20 samples at slow and fast come from `make mismatch-cal` of 2026-12-24 (doc/runs/mismatch_cal.md), which also gives the trim time, 725 ns at both corners.

### Offset and THD against X

With the twin half cells the trim also removes the second harmonic that the log-domain offsets made at low X. What remains is each Y pair half's own offset (about 1.3 mV sigma for 8 instances a side), the output side (RL and followers, about 1.5 mV) and the comparator's offset, which stay constant in X while the fundamental falls with X. The datasheet therefore guarantees the THD and offset limits for X from FS/2 to FS, and prints the figures at FS/4. The thd bench trims at +FS and then steps X to its x_after parameter.

| X after the trim | THD, 20 samples at tt, worst (dBc) | samples above −40 dBc | source |
|---|---|---|---|
| FS | −49.1 (nominal die) | | extracted, thd bench, CI |
| FS/2 | −44.3 | 0 of 20 | extracted, thd bench, `make thd-half-x` of 2026-12-24, row thd_half_x (≤ −40 of the project's own), doc/runs/mismatch_thd_half_x.md |
| FS/4 | −39.4 | 1 of 20 | extracted, thd bench, `make thd-quarter-x` of 2026-12-24, stretch row thd_quarter_x, doc/runs/mismatch_thd_quarter_x.md |

The single core gave −39.8 dBc worst at FS/2 (1 of 20 above −40 dBc, 3 of 20 on its last build) and 11 of 20 above −40 dBc at FS/4.

The offset after the trim stays within 3.2 mV at every X and corner over the 20 samples. The plot below is drawn by benches/plot_against_x.py (`make against-x`) from the cal samples of the clean-clone CI run of ce8fb3f at tt and of `make mismatch-cal` at slow and fast, all extracted.

![Offset after the trim against X over the 20 samples at tt, slow and fast, extracted](plots/offset_against_x.png)

![THD after the trim against X over the 20 samples at tt, extracted](plots/thd_against_x.png)

### Trim on the model over 500 seeds

The model draws each die's mismatch per half with the kit's statistics (one 10% Is draw for each npn13G2 instance, sg13_hv threshold by gate area for the tails and every DAC sink, and the sheet, width and length terms of every rppd and rsil resistor), runs the controller's two searches on it, and reads the offset and THD after the trim against X (`benches/records.py` on the model bench's fits of the extracted blocks at tt, slow and fast, with both codes' DAC tables from `make trim-params` and the log-node term, run on 2026-12-25, doc/runs/records.md). Each cell gives the worst die of 500 and the count beyond 6 mV or −40 dBc, with each corner's comparator sigma (0.83, 0.78 and 0.90 mV).

| X after the trim | offset, tt (mV) | THD, tt (dBc) | offset, slow (mV) | THD, slow (dBc) | offset, fast (mV) | THD, fast (dBc) |
|---|---|---|---|---|---|---|
| −FS | 3.45, 0 | | 3.45, 0 | | 4.08, 0 | |
| −FS/2 | 3.08, 0 | | 3.04, 0 | | 3.70, 0 | |
| 0 | 2.85, 0 | | 2.68, 0 | | 3.28, 0 | |
| FS/4 | 2.71, 0 | −35.0, 20 | 2.60, 0 | −36.3, 7 | 3.06, 0 | −33.9, 59 |
| FS/2 | 2.65, 0 | −40.7, 0 | 2.51, 0 | −42.2, 0 | 2.84, 0 | −39.2, 1 |
| FS | 2.64, 0 | −45.4, 0 | 2.84, 0 | −47.4, 0 | 2.80, 0 | −43.3, 0 |

With a 2 mV comparator sigma the model puts 1 to 3 dies of 500 beyond 6 mV at some X and up to 9 above −40 dBc at FS/2 (fast). The model's worst THD at FS/2 at tt (−40.7 dBc) lies 3.6 dB above the worst of the 20 transistor samples, which is within what 500 draws against 20 allow. The model's THD at 100 MHz now holds the log-node term, which lowers its error against the transistors at +FS to 0.5 dB at tt (CI run of ce8fb3f).

![Offset before and after the trim over 500 seeds at tt, model](plots/trim_histogram.png)

## PAM4 eyes

The model carries the fitted Y response, each array's self-heating, the charge of its log nodes, a large-signal pole fitted from full-scale tones, and the input noise of the model bench's .noise point. Its PAM4 eyes at 5, 10 and 20 GBd are in doc/runs/records.md. With the log-node term the model's full-scale 10 GBd eye at tt is 5.9 mV in those records (doc/notes/model-log-nodes-eye.md).

The eye bench runs the whole circuit on transistors after its trim, with the first 256 symbols of a PRBS9 in PAM4 at 10 GBd, 400 mVppd on Y, 24 ps edges (20 to 80 %) and 100 fF on each output, and reads the model at the same corner with the same drive and codes. It no longer runs in CI, because its one long run does not fit the 30 minutes that CI aims at. One run at tt on the twin-half-cell core (schematic core, model bench's own design configuration, 2026-12-24) gave:

| figure at 10 GBd, tt | transistors, schematic core | model | error | limit |
|---|---|---|---|---|
| inner eye height (mV) | 79.3 | 70.5 | 11.0 %, not met | ≤ 10 % of the project's own (row eye_height_error) |
| RLM (IEEE 802.3, 120D.3.1.2) | 0.948 | 0.958 | 0.0098 | ≤ 0.01 of the project's own (row eye_rlm_error) |

`make eye` runs the bench at tt, slow and fast on the extracted blocks. It has not been run on the drawn twin-half-cell blocks, so its committed record (doc/runs/eye.md) is still that of the single core, and the model's eyes are not yet held against the drawn circuit. A run of the same deck on the drawn blocks, made outside `make eye` and not recorded here, gave a full-scale 10 GBd eye far smaller than the schematic core's in this table, and nearly closed at the fast corner. The specification names no baud rate, and the THD and bandwidth rows hold at every corner. The height row is listed in signoff/pending, and the RLM row's figure above predates the law's log nodes.

![PAM4 eye at 10 GBd at tt, model](plots/pam4_eye.png)

## Noise

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| input-referred noise at 100 MHz, +FS X (nV/√Hz) | ≤ 15 (stretch), not met | 17.1 | 18.7 | 15.8 | extracted, noise bench |
| the same at FS/2 on X (nV/√Hz) | printed | 31.1 | | | schematic core, noise bench, design run at tt |

The figure is an estimate from .noise on the analog top with both codes held at 64, because ngspice has no periodic noise analysis and the comparator and controller are idle after the trim. In the twin half cells the halves' Rb, diodes and Y sides are independent, so their noise adds in quadrature rather than cancelling with X as in the single core (13.0 nV/√Hz at tt), and the noise at FS/2 is about twice that at +FS. A Y pair with split collectors was tried and gave more noise, not less (doc/notes/core-y-pair-split-collectors.md).

## Power and headroom

| figure | limit | value | source |
|---|---|---|---|
| power from vcc at 3.3 V, tt, after the trim (cal and strobe low, codes held), comparator and bias included (mW) | ≤ 30 | 27.3 | extracted, power bench |
| power from vcc at 3.3 V, tt, during the difference search (cal and xcal high, strobe high in every other 20 ns cycle) (mW) | ≤ 30 of the project's own | 27.7 | extracted, power bench |
| largest npn13G2 Vce at 3.6 V, −40 °C and 95 °C, up to twice FS Y, Y common mode vcc − 1.3 V (V) | ≤ 1.6 | 1.52 (slow, −40 °C) | extracted, headroom bench |
| largest forward npn13G2 Vbc at 3.0 V and −40 °C, FS X and Y (V) | ≤ 0.3 | 0.211 (slow) | extracted, headroom bench |

The two trim DACs draw about 0.92 mA each, which is most of the 4.6 mW that the twin half cells add to the single core's 22.7 mW.

## Start-up and calibration

Hold rst_n low for at least 0.5 µs after vcc, vlogic and iref are up, because iref alone charges the bias net. rst_n is asserted asynchronously and released through a two-flop synchroniser, so the search leaves reset on a clock edge whatever the phase of the release. On the third rising clock edge after the release the controller raises cal (Y shorted) and xcal (X tied to zero by the X cal switch), waits 2 cycles and resolves the difference code, bits 6 to 0 in 2 cycles each. It lowers xcal with the last difference bit, waits 3 cycles for X and the output to settle at the applied X, and resolves the common code the same way. It lowers cal with the last common bit and raises done one cycle later, so the output has settled from the cal edge when done rises. Both codes and the comparator stay still after done. Y may carry signal during the trim: the yp series gate opens and both Y bases follow yn.

X must be positive during the trim, between FS/2 and +FS, also when a negative gain is used afterwards. The common search takes a higher code to raise the output, which holds only for positive X, so at negative X it runs to code 0 or 127 and leaves an offset of tens of millivolts. A search also ends at code 0 or 127 when an offset lies beyond its code's range. In both cases the controller still raises done.

Inside each cal switch each cal line has its own two-stage buffer, matched to the other, so both lines switch with equal edges and the gate that closes does so before the other opens. A shunt copy on yp balances the charge that the switching gates inject into yp and yn. The X cal switch is a second instance of the same drawn block, with its own level shifter. The comparator releases its strobe on the clock edge that lowers cal, and 1 pF filter capacitors at its gates take the charge that its input pair draws then (doc/notes/comparator-release-kickback.md).

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| cal gate resistance, from the DC drop of the Y base current (Ω) | ≤ 200 of the project's own | 106 | 108 | 107 | extracted, ac_y bench |
| peak output step at cal exit against the trimmed output (mV) | ≤ 20 of the project's own | 2.14 | 1.57 | 3.76 | extracted, cal bench |
| the same step at ff, bcs, −40 °C, 3.6 V (mV) | ≤ 20 of the project's own | | | 3.26 | extracted, cal bench, row cal_exit_step_fast_cold |
| time from the fall of cal until the output stays within 1 mV (ns) | ≤ 20 of the project's own | 5.56 | 3.98 | 6.46 | extracted, cal bench |

| level shifter figure | limit | worst | where | source |
|---|---|---|---|---|
| slowest edge into both trim DACs' common MSB pairs (ns) | ≤ 5 | 3.87 | slow, 95 °C, 3.0 V | schematic, level_up bench |
| output swing (V) | ≥ 2.9 | 3.00 at 3.0 V | | schematic, level_up bench |

## Layout

Four blocks are drawn, each by its own short klayout.db script under layout/ from the kit's fixed npn13G2 cell and IHP's PCells, with shared helpers (via arrays, labels, the kit's cells, the resistance count) in layout/kit.py. `make gds` draws them, `make extracted` extracts them for capacitance with `signoff extract` and adds the wire resistance that each script counts (layout/wires.py), and `make layout-png` draws the pictures below. Each block is signed off on its own configuration of kind analog. The cal switch is placed twice, in the Y and the X path.

| block | script | area (µm²) | extracted wiring (fF) | LVS | own row | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|
| core (two half cells) | layout/core.py | 55,051 | 1825 | 142 devices, 13 ports | core_bandwidth, Y to the outputs through the load at +FS X (GHz), ≥ 4 | 9.57 | 11.05 | 8.38 |
| X converter | layout/xconv.py | 13,494 | 866 | 68 devices, 7 ports | xconv_gm, tail-current difference per volt of X between ±FS (mA/V), 7.8 to 9.6 | 8.26 | 8.08 | 8.43 |
| load | layout/load.py | 8,595 | 314 | 21 devices, 7 ports | load_bandwidth, quad collector current to the outputs into 100 fF (GHz), ≥ 3 | 3.52 | 3.30 | 3.75 |
| cal switch | layout/cal_switch.py | 1,999 | 134 | 18 devices, 8 ports | cal_switch_gate, series gate resistance at vcc − 1.25 V (Ω), ≤ 200 | 126.4 | 137.2 | 121.9 |

The matching that each block needs is drawn in:

- Core: six rows of 16 instances with a dummy at each end, quad, quad, diode, diode, quad, quad from the bottom. Quads A and B are interleaved and mirrored about the axis in every quad row, and each diode row holds four instances of each diode array, mirrored, with the second diode row swapping the A and B places. Half A and half B share every row, so their centroids coincide. The Y pair halves (16 each) and the Ry halves are mirrored above the array, with each half's zero capacitor and tails. The emitter nets are Kelvin in each half: the Y collector lines come down on TopMetal1 to each half's diode straps, and the quad bases are tapped from there on lines that carry base current only.
- X converter: two rows of 32 instances in common centroid, the second row the complement of the first, with dummies at the row ends. The Rx halves sit at the array's centre, one turned by 180°, and the tails and side trunks follow the same symmetry.
- Load: one row of 8 followers a side, the outn half the mirror image of the outp half, with a dummy and a substrate tap at each row end. Each half's base bus is one Metal2 line over the followers' base pins, and the RL halves sit directly under their halves of the row, which keeps about 11 fF of wiring on each collector node. Rcm is on the axis below.
- Cal switch: the series and shunt gates of ycp and ycn are mirrored about the Y pair's axis, with the two matched cal-line buffers beside them.

| script | counted wire resistance, typical (high) sheet | imbalance | limit in the script |
|---|---|---|---|
| layout/core.py | diode emitter nets 0.50 and 0.51 Ω (half A), 0.55 and 0.56 Ω (half B), quad tails 0.11 Ω | 0.41 Ω (0.62 Ω) in half A, 0.45 Ω (0.67 Ω) in half B, diode minus quad | 1 Ω in each half |
| layout/xconv.py | X emitter nets xdeg_p and xdeg_n 0.762 Ω (1.143 Ω) | 0 Ω side to side, so no added X offset | 0.1 Ω (0.125 mV of X offset) |
| layout/load.py | follower emitter nets 0.198 Ω (0.330 Ω), RL top net 0.085 Ω (0.104 Ω) | 0 Ω side to side | 0.05 Ω |

The extraction has no wire resistance (capacitance only), so these counted resistances are inserted into each extracted netlist before the rows are simulated.

![Core layout](core_layout.png)

![X converter layout](xconv_layout.png)

![Load layout](load_layout.png)

![Cal switch layout](cal_switch_layout.png)

## Controller

The calibration controller (rtl/calibration_logic.sv) runs inside ngspice through d_cosim in every bench that trims. Its outputs are the common code c[6:0], the difference code d[6:0], cal, xcal, strobe and done. Its own benches run in Icarus and through the kit's stock OpenROAD flow.

| figure | limit | value | source |
|---|---|---|---|
| failures of the self-checking bench (both searches on the trim model's decisions for 512 seeds and directed offsets beyond each code's range, releases spread over the clock period, and the random-case bench) | 0 | 0 | logic bench, Icarus |
| unknown outputs after reset, releases at 48 clock phases | 0 | 0 | logic bench, Icarus |
| violations after detailed routing | 0 | 0 | flow bench |
| worst setup or hold slack at the slow Liberty corner (1.08 V, 125 °C), 5% derate (ns) | ≥ 0 | 0.290 | flow bench |
| worst setup or hold slack at the fast Liberty corner (1.32 V, −40 °C), 5% derate (ns) | ≥ 0 | 0.123 | flow bench |

The flow (flow/run.sh, `make flow`) runs synthesis to the final layout at a 50 MHz clock with CORNERS = slow fast, and then reads each corner's worst slack with only that corner's Liberty loaded and the routed wires extracted. Hold is the binding check at both corners. The flow's own LVS step is not run.

