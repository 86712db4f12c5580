# model: the DC fits carry self-heating that a 100 MHz tone does not see

The first model took every parameter from DC sweeps of the blocks and read THD 2.4 dB worse than the transistors at slow (model −50.0 dBc, transistors −52.4 dBc) and 1.65 dB worse at tt (−47.9 against −49.6 dBc), with the fundamental about 2% high (model bench, first version). The HBT instances heat themselves, and in a DC sweep the hotter side of the Y pair drops its Vbe and takes still more current. That feedback lowers the Y converter's effective resistance, and the fit folded it into Ry. At 100 MHz the die temperature cannot follow the signal, so the transistors see a larger Ry, less gain and a smaller cubic term than the DC fit gives.

The bench now steps Y by 50 mV on the core alone (model_step.sp) and fits the slow part of the output with one exponential. At tt the output grew by a further 2.9% with a time constant of 11.7 ns. The model keeps the DC value of Ry for static outputs and adds a self-heating term to the Y loop, a resistance that follows the loop current through one pole at 1/(2π·11.7 ns). For a tone it solves the loop over one period with that lag. The THD error fell to 0.95 dB at tt, 1.65 dB at slow and 0.46 dB at fast.

| corner | model THD (dBc) | transistor THD (dBc) | error (dB) |
|---|---|---|---|
| tt | −48.6 | −49.6 | 0.95 |
| slow | −50.8 | −52.4 | 1.65 |
| fast | −46.6 | −47.1 | 0.46 |

Note that ngspice's AC analysis does not show this. On the analog top at tt its gain at 100 Hz was 0.9997, while the DC sweep's slope at Y = 0 and a 1 MHz, 10 mV transient both gave 1.0365. The AC curve then rises by 1.6% between 1 and 60 MHz. The model's poles are therefore fitted to the AC run from 200 MHz up only, scaled to unit gain there, and the low-frequency gain comes from the DC sweeps.

## Later

This term was the U4 finding of the design review: the DC fits of the arrays held their own self-heating while the whole core step went on Ry, so the agreement held at 100 MHz only. The step deck and its fit were removed. The DC decks now run with selft=0, each array carries its own lagged term from one kit instance at its current and Vce, and the model bench checks THD at 20 MHz as well (row model_thd_low, doc/error_model.md).
