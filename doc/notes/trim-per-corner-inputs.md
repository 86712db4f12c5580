# Trim: the model's DAC and comparator taken from tt alone

The trim model used a comparator sigma of 0.99 mV typed in from an early run of the comparator bench at tt, and one DAC table measured at tt. The records scaled the tt table's diode-base shifts to slow and fast by the ratio of the shifts at code 64, and kept 0.99 mV at every corner. Nothing showed the trim yield at the specification's 2 mV comparator sigma.

## Cause

The comparator's offset and the DAC's output both move with the corner, and both were read at tt only. The tt table also predated the drawn blocks: measured again, its steps are 5 % smaller (code 0 at −56.97 mV against −60.09 mV).

## Fix

benches/trim_params.py writes one file a corner, model/trim_tt.csv, model/trim_slow.csv and model/trim_fast.csv, each naming its command in its first line. It runs benches/dac_codes.sp at the corner (or reads the log of such a run) and takes the comparator sigma from every one of the comparator bench's 40 mismatch samples at that corner, checked against the sigma that signoff printed for the row. At tt the sigma is read from the committed CI record instead. `make trim-params` runs the whole set. model/trim.py reads a corner's DAC with read_dac and its sigma with read_comparator_sigma, and the logic bench's cases use the tt file.

| figure | tt | slow | fast |
|---|---|---|---|
| comparator offset sigma over 40 samples (mV) | 0.900 | 0.820 | 0.975 |
| run of the comparator samples | CI run of c98a449 | build/work/trim/comp_slow, 1676 s of CPU | build/work/trim/comp_fast_stop49, 1562 s of CPU |
| output at codes 0 and 127 against code 64 (mV) | −56.97, +56.10 | −65.31, +64.31 | −47.56, +46.81 |
| step of one code, smallest and largest (mV) | 0.876, 0.898 | 1.002, 1.029 | 0.734, 0.758 |
| half step (mV) | 0.447 | 0.513 | 0.373 |
| LSB sink current (µA) | 3.615 | 3.522 | 3.687 |
| gm/Id of a sink (1/V) | 5.75 | 6.35 | 5.14 |
| CPU time of the dac_codes run (s) | 637 | 707 | 723 |

At fast the comparator bench as committed loses 12 of its 40 samples to an early stop, so the fast sigma comes from a copy of the deck with the stop moved (see trim-comparator-early-stop-at-fast.md).

The records now trim each corner's 500 seeds on that corner's own table and sigma, and once more with 2 mV from the same draws. The old scaling was close: the tt table scaled to slow and fast lands within 0.3 % and 1.1 % of those corners' own tables at codes 0 and 127, on the model parameters of build/extra/model. With 2 mV the model leaves 2 of 500 dies beyond 6 mV at every corner (worst 8.12, 7.78 and 7.61 mV at tt, slow and fast), against none with each corner's measured sigma (worst 3.78, 3.66 and 3.98 mV), so the 6 mV offset row holds only for a comparator near its measured 0.8 to 1.0 mV.
