# Error model

The model in model/ computes the gain cell's output from the same law as the circuit. Each converter solves v = R·i + n·VT·ln((I/2 + i)/(I/2 − i)) for its loop current, with R the emitter-to-emitter resistance without re and the base current's drop in the source added to R. The Y collector currents and the quad base currents set the two diode currents, and the diodes' log-compressed voltage, with each array's ohmic resistance, the drop of the diode base currents in Rb and the diode-base shift, drives quads A and B. The quad base currents are iterated until they settle, which gives Traa's (α − α/β·Ix/Iy) correction (An Integrated Analog Multiplier Circuit, "Effects of Base Currents"). Each array's mismatch ΔVbe enters where it acts: the Y and X pair ahead of their loops, the diodes in the log voltage, and each quad inside its own tanh. The load turns the collector currents into the output through RL, the core's output conductance and the followers. The followers' Vbe offset (p side minus n side) comes off the output, because outp is the p follower's emitter.

Every ohmic resistance of an npn13G2 array is given per array, so a pair of arrays with currents Ip and In obeys v = n·VT·ln(Ip/In) + r·(Ip − In). This holds for `core.diode_ohm` and `core.quad_ohm`. A converter's `resistance` is the whole emitter-to-emitter value (the degeneration and both arrays' ohmic parts), which is 2r in the same law.

## Twin half cells

The core is two half cells, and the law follows them. Each Y converter half solves its own loop with its own ΔVbe, tail errors and Ry (one half's Ry, 572 Ω at tt with its ohmic part, in `y_resistance_ohm`); both halves draw their base current through the same source and cal gate, so each loop sees twice that resistance. Each diode pair carries its own half's Y currents plus only its own quad's base currents. Each half's log voltage is its base shift less its diode pair voltage, the drop of its diode base currents in its own Rb, its diode offset and its heating. Quad A works from tail_w and quad B from tail_z with its collectors crossed. Traa's correction then takes the form α²/((1 + 2Iw/((β+1)Ih))·(1 + 2Iz/((β+1)Ih))), with Ih one half's Y current.

Each half's base shift comes from the two codes (`law.base_shifts`): each 7-bit section steers its weighted sink currents with their own errors, the common section into both halves alike and the difference section into half A and crossed into half B, and the half-step units act while cal and xcal are high. One LSB drops Rb times the LSB current across each Rb. The DAC is ideal binary with the kit's sink mismatch, anchored to the base shift that the top deck measures at both codes of 64. The Ry, diode and quad ohmic terms are fitted for both halves together, because the halves are one drawing, and Rb is fitted per half (17.74 and 17.65 Ω at tt, the mean is used).

The mismatch is drawn per half: ΔVbe of each Y pair half, diode pair and quad, each half's Y tails and Ry pieces, Rb per side per half, and every DAC sink of each half, with the kit's statistics.

The sections below describe the single core where they quote figures. The model rows on the twin-half-cell core at tt, slow and fast are in the CI run (doc/runs/ci.md), and the records over 500 seeds with both searches in doc/runs/records.md.

## Self-heating

Every npn13G2 instance heats itself through its own thermal pole, and the kit gives rth = 3.26 kK/W·(4/Nx)^0.9 and cth = 1.6 pJ/K·(Nx/4)^0.95. With Nx = 1 the pole is at 32.7 MHz (τ = 4.87 ns). The model gives each array pair its own term: the Y pair, the diodes, quads A and B, the X pair and the followers. An instance's Vbe moves by k·P, where P is the power of that one instance (its share of the side current times its Vce) passed through the pole, and k (V/W) is measured on one instance at the array's current and Vce. The Vce of each side follows the circuit around it:

| array | instances a side | Vce of the p side |
|---|---|---|
| Y pair | 4 | Vce0 − vy/2 (its collector follows the diode, whose Vbe moves with its own) |
| diodes | 16 | Vce0 |
| quads A and B | 16 each | Vce0 plus half the collector swing on the load (held in the core deck) |
| X pair | 32 | Vce0 − vx/2 |
| followers | 4 | Vce0 minus half the collector swing, at a constant current |

The heating of the hotter side lowers its Vbe, so it lowers the Y pair's effective resistance and each core array's ohmic resistance, and it takes a little of the followers' gain. Static outputs (`output`, `gain`, `offset`) carry every term at its DC value. For a tone, `output(..., tone_hz=)` solves the periodic steady state: the power of each side is filtered through the pole harmonic by harmonic and the loops are solved again, eight passes in all. X is DC in every use, so the X pair's term stays static. The harmonics are then scaled by the Y response that an AC run without self-heating gives from 1 MHz up, because ngspice's AC run with self-heating disagrees with its own DC slope below the thermal pole (notes/benches-ac-gain-below-dc.md). `fit.fit_band` takes the first stable fit of 5 poles and 4 zeros (then 4 and 2, 5 and 3, 3 and 1) that lies within 1 % of every point from 1 MHz to 8 GHz, which holds the droop of about 4 % between 10 and 300 MHz that the top shows with self-heating off.

## Fit

The model bench (benches/model_bench.py) writes its decks in its run folder, runs ngspice on each with one thread, and fits the parameters at the corner it runs. Nothing is typed in except the kit's mismatch statistics and the thermal pole above.

The DC decks and the AC deck run on a copy of the netlist that signoff hands the bench (unheated.spice), with selft=0 added to every npn13G2 instance, so their fits hold no self-heating. The bench stops if the netlist holds no npn13G2, or instances of more than one Nx. The top and tone decks run on the netlist as it is, with self-heating on. All three top decks include one circuit, benches/model_top_circuit.sp.

| deck | netlist | circuit | gives |
|---|---|---|---|
| model_bias_x.sp | selft=0 | bias alone, iref 45 to 55 µA; X converter alone, collectors held at vcc − 1.7 V, X swept ±300 mV | sink gm/Id; Ix, Rx, n, β of the X pair |
| model_core.sp | selft=0 | core fed by its own X converter, collectors held at vcc − 0.41 V, Y swept ±300 mV at X = −FS, 0 and +FS; a sink on base_n; a collector swing | Ry, diode and quad ohmic resistance, core β; Rb; the core's output conductance |
| model_load.sp | selft=0 | load alone, fed by current sinks | RL, follower gain, follower current |
| model_ac.sp | selft=0 | the same top as model_top.sp, with a silent AC current probe on each log node | Y response at the outputs and at the Y bases (ycp − ycn), 1 MHz to 30 GHz; each log node's admittance at 100 to 300 MHz; full-scale tones at 0.5, 1.5 and 2.5 GHz |
| model_top.sp | as handed | apace_quad with code 64, cal and strobe low, 50 Ω drive on both sides, 100 fF on each output | cal gate resistance, diode-base shift at code 64, each array's Vce, DC gain over ±FS and its slope over ±10 mV, input noise at 100 MHz |
| model_heat.sp | kit only | one npn13G2 per array with and without self-heating, emitter current forced to the array's share at +FS X, Vce held at the top's value | k of each array |
| model_tones.sp | as handed | the same top | THD at 100 and 20 MHz, the transistor reference of the checks |

The top and tone decks are the transistor reference. The THD is read with benches/measure.py on a tone of 400 mVppd with X at +FS, at 100 MHz over four cycles after three of settling (50 ps steps), and at 20 MHz over three cycles after two (250 ps steps, the same points a cycle). At 20 MHz the thermal terms act far more than at 100 MHz, so the two tones check the lag rather than one value of it. The bench also prints the gain from Y at 1 MHz and 1 GHz. For the transistors the 1 MHz figure is the DC slope over ±10 mV, which lies far below the thermal pole, and the 1 GHz figure comes from the AC run without self-heating. For the model both come from its small-signal gain with the heating lag and the fitted response.

With `--fit-only` the bench writes the parameters and stops before the tone deck and the checks. The eye bench fits its model so.

## Large-signal response

The law is split at the Y bases. The drive passes the input section first (source, cal gates and Y base node, fitted to the AC response from the drive to ycp − ycn), then the static law, and then the rest of the response (the output's AC response over the input section's fit). The whole response in `poles_hz` and `zeros_hz` is unchanged, so the small-signal figures and the bandwidth do not move. A parameter file without the input section runs the whole response after the law, as before.

At full scale the transistors lose bandwidth that no small-signal run shows. With the same AC fit, the transistors' 10 GBd eye at FS/8 agrees with the model to 2 %, while at full scale it is 27 % smaller. A full-scale tone on the top without self-heating droops against the law by 1.2 % at 1.5 GHz and 3.6 % at 2.5 GHz (tt, relative to 0.5 GHz), and the 1.5 GHz and 2.5 GHz droops both fit one pole of about 17.5 ps. The law therefore carries a large-signal pole after the static law, whose time constant is `swing_tau` times the mean square of the Y pair's imbalance (loop current over half the tail, so zero at balance and one with a side off). The mean square is taken through a first-order average of `swing_average_s` (1 ns, ten symbols at 10 GBd). The average is an assumption and is not fitted: on the tt eye record, 0.3 ns and 3 ns gave 40 mV and 52 mV where 1 ns gives 47 mV. In a periodic record the average starts settled, and in `spectrum` the pole acts on every harmonic with the tone's mean square.

The bench fits `swing_tau` by least squares on the two droops. The reference tone cancels the static gain error, and a tone that rises against the law with frequency stops the fit. The 20 and 100 MHz figures change by less than 0.01 dB, because the pole is near 20 ps. With steps of at most 5 ps the tones read each fundamental within 0.07 % of 1 ps steps at tt.

## Log nodes

Each diode array's emitter (the log node, which also holds its half's Y collectors and its quad's bases) carries about 390 fF to AC ground at slow, mostly the quads' and diodes' junctions and the core's wiring. The diode's current charges it as the node follows the diode's Vbe, so the current that reaches the diode is the Y collector current less C·d(n·VT·ln I + r·I)/dt. Because the Vbe is logarithmic, that charge current goes as the slope of the current over the current itself, and it adds a third harmonic that grows with frequency. With X at +FS, the transistors' THD at slow is 2.5 dB worse at 100 MHz than at 20 MHz, and −40.8 dBc at a full-scale 0.5 GHz tone, where a law without this term gave −53.3 dBc.

In the law, `log_node` integrates that equation for each of the four log nodes (trapezoidal steps, four per sample, each solved in closed form with the Wright omega function). A tone runs two periods and keeps the last, and a record in time starts from rest. The same capacitance puts a pole at I/(2π·C·(n·VT + r·I)) near 9 GHz into the small-signal response, which the fitted poles already hold, so the rest of the response carries a zero that cancels it at the balanced diode current (`log_zero_hz`). Only the large-signal part is added, and the small-signal gain at 1 GHz moves by less than 0.01 %.

model_ac.sp measures the capacitance. A 1 A AC current into each log node in turn, with Y quiet, gives the node's admittance at 100, 200 and 300 MHz, and `fit.fit_log_capacitance` takes C as the mean of Im(Y)/ω. The bench uses the mean over the four nodes (`log_capacitance_ff`). Within 100 to 300 MHz, C falls by about 1 % on one node, and by 10 % up to 1 GHz.

## Results

These figures come from the model bench in the clean-clone CI run of ce8fb3f on 2026-12-25 (`.ci/run`, signoff/apace_quad.toml), on the extracted core, X converter, load and cal switch with the other blocks on the schematic. Transistor figures are from model_top.sp, model_tones.sp and model_ac.sp, and model figures from the law. The 0.5 GHz tone is the reference tone of the large-signal fit, read over its last two cycles with self-heating off, and is printed without a row.

| figure | tt | slow | fast |
|---|---|---|---|
| transistor THD at 100 MHz (dBc) | −48.96 | −51.25 | −46.70 |
| model THD at 100 MHz (dBc) | −49.46 | −52.78 | −46.91 |
| THD error at 100 MHz (dB), row model_thd, limit 2 | 0.50 | 1.53 | 0.21 |
| transistor THD at 20 MHz (dBc) | −50.17 | −53.63 | −47.46 |
| model THD at 20 MHz (dBc) | −49.39 | −52.36 | −46.94 |
| THD error at 20 MHz (dB), row model_thd_low, limit 2 | 0.78 | 1.27 | 0.53 |
| transistor THD of a full-scale 0.5 GHz tone, selft=0 (dBc) | −40.2 | −40.8 | −39.1 |
| model THD of a full-scale 0.5 GHz tone (dBc) | −42.8 | −45.0 | −40.9 |
| transistor DC gain from Y, ±FS | 0.9812 | 1.0191 | 0.9446 |
| model DC gain from Y, ±FS | 0.9849 | 1.0234 | 0.9478 |
| gain error (%), row model_gain, limit 2 | 0.38 | 0.43 | 0.34 |
| model gain against the 0 dB law (%), row model_gain_law, limit 10 | 1.51 | 2.34 | 5.22 |
| transistor gain at 1 MHz, DC slope | 0.9935 | 1.0280 | 0.9606 |
| model gain at 1 MHz | 0.9983 | 1.0334 | 0.9648 |
| transistor gain at 1 GHz, AC run with selft=0 | 0.9599 | 1.0254 | 0.8973 |
| model gain at 1 GHz | 0.9640 | 1.0296 | 0.9013 |
| transistor fundamental at 100 MHz (mV) | 192.2 | 199.5 | 185.3 |
| model fundamental at 100 MHz (mV) | 192.9 | 200.4 | 185.9 |
| −3 dB bandwidth, AC run with selft=0 (GHz) | 3.87 | 4.24 | 3.46 |
| −3 dB bandwidth, model (GHz) | 3.88 | 4.24 | 3.47 |
| large-signal pole at a full-scale 2.5 GHz tone (ps) | 21.6 | 21.3 | 20.3 |
| log node capacitance, mean of four (fF) | 350 | 388 | 321 |
| model offset sigma at +FS X, codes 64 (mV) | 16.1 | 16.4 | 15.3 |
| input noise at 100 MHz, .noise (nV/√Hz) | 17.1 | 18.7 | 15.8 |

| parameter | tt | slow | fast |
|---|---|---|---|
| Ix (mA) | 2.50 | 2.45 | 2.54 |
| Rx without re (Ω) | 192.9 | 209.1 | 176.5 |
| one half's Ry without re (Ω) | 572.3 | 621.9 | 522.7 |
| emission coefficient n | 1.019 | 1.009 | 1.031 |
| core β | 808 | 875 | 1010 |
| diode, quad ohmic resistance per array (Ω) | 5.70, 2.66 | 6.67, 3.16 | 5.14, 2.37 |
| Rb (Ω) | 17.7 | 15.9 | 18.7 |
| RL (Ω) | 249.9 | 272.0 | 228.1 |
| k of the Y pair, diodes, quad A, quad B, X pair, followers (V/W) | −11.4, −11.4, −11.6, −13.2, −12.1, −11.4 | −10.8, −10.8, −11.0, −12.6, −11.5, −10.8 | −12.0, −12.0, −12.2, −13.9, −12.7, −12.0 |

The fitted parameters are written to model_params.json in the run folder. The ohmic resistances are per array, and k is the Vbe change of one instance per watt it dissipates.

## Use

You load a run's parameters with `model.load(path)`, and every call then takes them first. The output is in volts, differential, for differential source voltages on X and Y.

| call | returns |
|---|---|
| `output(params, vx, vy, base_shift=None, offsets=NOMINAL, drive_ohm=None, tone_hz=None, step=None)` | DC output with every array's heating at its static value, arrays broadcast; with `tone_hz`, one period of vy along its last axis with the heating lagged and the log nodes charged; with `step` alone, a record in time from rest |
| `gain(params, vx, amplitude)` | large-signal gain from Y between ±amplitude |
| `offset(params, vx, base_shift, offsets)` | output at Y = 0, the trim's hook: the shift is base_p − base_n in volts, and `params.core.base_ohm` turns a DAC current into it |
| `thd_dbc(params, vx, amplitude, frequency)` | THD of harmonics 2 to 9 with the self-heating lag, the log nodes and the poles, about 0.3 s a call with the log nodes charged |
| `small_signal_gain(params, vx, frequency)` | gain from Y for a 1 mV tone, with the heating lag and the poles |
| `waveform(params, vx, vy, time, tone_hz=None)` | output in time (uniform steps): input section, static law, large-signal pole and the rest of the response |
| `draw(params, seed)` | the offsets of one die from a fixed seed (`Offsets`, whose `x_degeneration` and `y_degeneration` scale the whole Rx and Ry) |
| `at_temperature(params, temp_c)` | the same fit with VT at another temperature |

A draw gives every npn13G2 instance its own 10% Is error and the Y and X tails a threshold error of 7 mV/√(W·L) through the sinks' gm/Id. Every resistor pair (RL, Rb, Rx and Ry) draws the sheet, width and length terms of the kit's r3_cmc subcircuits (rppd smm_rsh 1.5 %, rsil 1.2 %, smm_w and smm_l 0.01 µm each, at the subcircuit's weff and leff), with the end contacts' share taken out. An Rb error moves the diode-base shift by the drop across that Rb at code 64, so it enters as a diode offset. The halves of Rx and of Ry are in series, so their errors enter the whole resistor through `x_degeneration` and `y_degeneration`. The comparator offset and the DAC steps belong to the trim model.

## Limits

The model reads 0.5 to 1.3 dB more THD than the transistors at 20 MHz and 0.2 to 1.5 dB less at 100 MHz. From 20 to 100 MHz the transistors' THD rises by 0.8 to 2.4 dB and the model's moves by at most 0.4 dB, so the lagged thermal terms give a little more distortion near the thermal pole than the transistors show, and the log nodes give less of the rise than the transistors do. At a full-scale 0.5 GHz tone the model is 1.8 to 4.2 dB below the transistors' THD: the Y pairs' emitter nodes charge in the same way as the log nodes and are not modelled. The log-node term treats the measured capacitance as fixed, although part of it is diffusion charge that grows with the current, and in time records it closes the model's full-scale 10 GBd eye to 5.9 mV at tt (notes/model-log-nodes-eye.md). `make eye` has not been run on the drawn twin-half-cell blocks, so the law's eye figures are not yet held against the drawn circuit. The thermal terms assume one pole an instance, as the kit's model has, and no heat shared between instances. Each array's k is measured at its current at +FS X and zero Y, and the Vce of each side moves only as the table above gives, so the terms are least exact at −FS X and for large Y. at_temperature moves VT alone and keeps every thermal term of its corner. For another temperature at the same process, run the bench there. The input noise is one .noise point of the top and is not spread over a band.

The large-signal pole is a describing-function term. It closes the model's eye at full scale and matches the tones' droop, but it acts on the whole record alike, while the transistors close their outer levels more than their inner ones (an RLM of 0.925 against the model's 0.960 at tt). A pole that follows the instantaneous imbalance does lower the RLM, but it gives about 10 dB more third harmonic at 1.5 GHz than the transistors, so the law does not carry one.

The transistors' gain from the AC run with self-heating sits about 4 % below their DC slope at 1 MHz (0.947 against 0.983 at tt), and with selft=0 the two agree, so the model takes its low-frequency gain from the DC sweeps and its response from the run without self-heating.
