# Error model

The model in model/ computes the gain cell's output from the same law as the circuit. Each converter solves v = R·i + n·VT·ln((I/2 + i)/(I/2 − i)) for its loop current, with R the emitter-to-emitter resistance without re and the base current's drop in the source added to R. The Y collector currents and the quad base currents set the two diode currents, and the diodes' log-compressed voltage, with each array's ohmic resistance, the drop of the diode base currents in Rb and the diode-base shift, drives quads A and B. The quad base currents are iterated until they settle, which gives Traa's (α − α/β·Ix/Iy) correction (An Integrated Analog Multiplier Circuit, "Effects of Base Currents"). Each array's mismatch ΔVbe enters where it acts: the Y and X pair ahead of their loops, the diodes in the log voltage, and each quad inside its own tanh. The load turns the collector currents into the output through RL, the core's output conductance and the followers.

For a tone, the Y loop also carries the Y pair's self-heating through one pole (see notes/model-self-heating.md), and the harmonics are scaled by the Y response that the AC run gives above 200 MHz.

## Fit

The model bench (benches/model_bench.py) writes five decks in its run folder, runs ngspice on each with one thread, and fits the parameters at the corner it runs. Nothing is typed in except the kit's mismatch statistics.

| deck | circuit | gives |
|---|---|---|
| model_bias_x.sp | bias alone, iref 45 to 55 µA; X converter alone, collectors held at vcc − 1.7 V, X swept ±300 mV | sink gm/Id; Ix, Rx, n, β of the X pair |
| model_core.sp | core fed by its own X converter, collectors held at vcc − 0.41 V, Y swept ±300 mV at X = −FS, 0 and +FS; a sink on base_n; a collector swing | Ry, diode and quad ohmic resistance, core β; Rb; the core's output conductance |
| model_step.sp | the same core, a 50 mV Y step | self-heating ratio and time constant |
| model_load.sp | load alone, fed by current sinks | RL, follower gain |
| model_top.sp | apace_quad with code 64, cal and strobe low, 50 Ω drive on both sides, 100 fF on each output | cal gate resistance, diode-base shift at code 64, DC gain, Y response, input noise at 100 MHz, THD at 100 MHz |

The top deck is the transistor reference. Its THD is read with benches/measure.py over four whole cycles after three cycles of settling, on a tone of 400 mVppd at 100 MHz with X at +FS.

## Results

`signoff sim signoff/apace_quad.toml model --corner NAME` gave these figures on the extracted core (the other blocks on the schematic).

| figure | tt | slow | fast |
|---|---|---|---|
| transistor THD (dBc) | −49.6 | −52.4 | −47.1 |
| model THD (dBc) | −48.6 | −50.8 | −46.7 |
| THD error (dB), limit 2 | 0.96 | 1.66 | 0.45 |
| transistor DC gain from Y, ±FS | 1.0231 | 0.9941 | 1.0401 |
| model DC gain from Y, ±FS | 1.0233 | 0.9951 | 1.0392 |
| model gain against the 0 dB law (%) | 2.33 | 0.49 | 3.92 |
| model offset sigma at +FS X, code 64, 200 draws (mV) | 12.7 | 12.0 | 12.9 |
| −3 dB bandwidth from the AC run (GHz) | 4.45 | 4.95 | 3.91 |
| input noise at 100 MHz, .noise (nV/√Hz) | 13.0 | 14.2 | 12.1 |
| CPU time of the bench (s) | 61 | 53 | 103 |

The fitted parameters are written to model_params.json in the run folder.

| parameter | tt | slow | fast |
|---|---|---|---|
| Ix (mA) | 2.50 | 2.45 | 2.54 |
| Rx without re (Ω) | 191.0 | 207.2 | 174.7 |
| Ry without re (Ω) | 294.1 | 324.2 | 265.9 |
| emission coefficient n | 1.019 | 1.009 | 1.031 |
| core β | 803 | 867 | 1005 |
| diode, quad array ohmic resistance (Ω) | 2.63, 4.01 | 3.17, 5.01 | 2.29, 3.42 |
| Rb (Ω) | 17.7 | 15.9 | 18.7 |
| RL (Ω) | 261.9 | 268.3 | 251.4 |
| Y self-heating resistance (Ω), pole (MHz) | 9.7, 13.6 | 11.6, 13.6 | 8.5, 13.7 |

## Use

You load a run's parameters with `model.load(path)`, and every call then takes them first. The output is in volts, differential, for differential source voltages on X and Y.

| call | returns |
|---|---|
| `output(params, vx, vy, base_shift=None, offsets=NOMINAL)` | DC output, arrays broadcast |
| `gain(params, vx, amplitude)` | large-signal gain from Y between ±amplitude |
| `offset(params, vx, base_shift, offsets)` | output at Y = 0, the trim's hook: the shift is base_p − base_n in volts, and `params.core.base_ohm` turns a DAC current into it |
| `thd_dbc(params, vx, amplitude, frequency)` | THD of harmonics 2 to 9 with the self-heating lag and the poles |
| `waveform(params, vx, vy, time)` | output in time through the fitted poles (uniform steps) |
| `draw(params, seed)` | the offsets of one die from a fixed seed |
| `at_temperature(params, temp_c)` | the same fit with VT at another temperature |

A draw gives every npn13G2 instance its own 10% Is error, the Y and X tails a threshold error of 7 mV/√(W·L) through the sinks' gm/Id, and the rppd part of each RL an error of 1.5 %·µm/√(W·L). The rppd share of RL comes from the sheet resistance that the Rx fit implies. rsil has no mismatch statistics in the kit, so Rb and the rsil part of RL are drawn as matched. The comparator offset and the DAC steps belong to the trim model.

## Limits

The model reads 0.5 to 1.7 dB more THD than the transistors, and most of the difference is the third harmonic (0.74 against 0.67 mV at tt). Only the Y pair's self-heating is lagged. The diodes and quads heat themselves too, and their DC share is folded into the fitted ohmic resistances, which a tone at 100 MHz does not see. at_temperature moves VT alone. For another temperature at the same process, run the bench there. The input noise is one .noise point of the top and is not spread over a band.
