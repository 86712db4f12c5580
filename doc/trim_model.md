# Trim model and the self-checking logic bench

The controller is checked in Icarus against comparator decisions that model/trim.py computes for 521 fixed cases: 512 drawn dies (seeds 0 to 511) and nine directed offsets (0, ±0.2, ±40, ±80 and ±150 mV) on the DAC of seed 0 with no comparator offset. `python3 benches/logic.py` runs it after the random-case bench, the reset test and the synchroniser check, and adds its failures to the `failures` figure.

## Trim model

A die is drawn from its seed with numpy's default generator. All values are at the output, in mV, with X at +FS.

| quantity | draw | default |
|---|---|---|
| offset X, the output at code 64 during the search | normal | σ 11.8 mV, the pre-trim offset of the cal bench's 20 mismatch samples at tt |
| current of the sink of bit k | nominal times (1 − gm/Id · ΔVt) | ΔVt σ = 7 mV/√(W·L) over the 2^k fingers of 2.8 × 4 µm |
| half step u of the unit sink | nominal times (1 − gm/Id · ΔVt) | one finger |
| comparator offset v_c, added to its input | normal | σ from the comparator bench's 40 samples at the corner (0.90, 0.82 and 0.98 mV at tt, slow and fast) |

The nominal output at every code, gm/Id and the comparator sigma of each corner are in model/trim_tt.csv, trim_slow.csv and trim_fast.csv, which benches/trim_params.py writes (`make trim-params`). It runs benches/dac_codes.sp at the corner through `signoff sim` (10 to 12 CPU minutes), and reads the comparator_offset row's sigma of 40 samples from a `signoff sim` run of the comparator bench at slow and fast (about 26 CPU minutes each) and from the committed CI record at tt. The logic bench uses the tt file. The deck counts the code from 0 to 127 with cal high, 25 ns a code, and averages the output over the last 6 ns of each. It reads the half step at code 64 before the count, and gm/Id from two replicas of the LSB sink at nbias and nbias + 1 mV.

| figure | tt | slow | fast |
|---|---|---|---|
| steps of bits 0 to 6 alone against code 0 (mV) | 0.876, 1.756, 3.519, 7.049, 14.130, 28.358, 56.974 | 1.002, 2.010, 4.029, 8.074, 16.187, 32.496, 65.313 | 0.734, 1.469, 2.943, 5.893, 11.808, 23.685, 47.558 |
| step of one code, smallest (0 to 1) and largest (63 to 64) (mV) | 0.876, 0.898 | 1.002, 1.029 | 0.734, 0.758 |
| code 127 less code 0, against the sum of the bits (mV) | +0.41 | +0.51 | +0.28 |
| output at codes 0 and 127 against code 64 (mV) | −56.97, +56.10 | −65.31, +64.31 | −47.56, +46.81 |
| half step (mV) | 0.447 | 0.513 | 0.373 |
| LSB sink current (µA) | 3.62 | 3.52 | 3.69 |
| gm/Id of a sink (1/V) | 5.75 | 6.35 | 5.14 |
| comparator offset sigma, 40 samples (mV) | 0.90 | 0.82 | 0.98 |

The tables were run on the drawn blocks (extracted core, X converter, load and cal switch). The records trim each corner's dies on that corner's own table and sigma.

The model keeps the measured output at every code, so the DAC's own nonlinearity is in the table, and adds to it the mismatch of each sink as its bit's step times its current error, counted against code 64. With N(c) the nominal output at code c less that at code 64, s_k the step of bit k alone and e_k the current error of its sink, the output after the trim (cal low) is

out(c) = X + N(c) + Σ (b_k(c) − b_k(64))·s_k·e_k + u

and the comparator input during the search is d(c) = out(c) − u + v_c. comp is high when d(c) > 0, which clears the trial bit.

The ideal code is the highest code whose output less the half step is not above zero, out(c) − u ≤ 0, or 0 when there is none. The search's own target adds v_c. The SAR of the controller ends on a code f with d(f) ≤ 0 < d(f + 1), where d(f) ≤ 0 is waived at f = 0 and d(f + 1) > 0 at f = 127. This holds for a non-monotonic DAC too, because f + 1 is the trial code that the lowest clear bit of f rejected. The trimmed output then lies between u − (out(f + 1) − out(f)) and u above −v_c, which is within half a step of the comparator's zero when the local step is 2u. On the tt table none of the 512 drawn dies is non-monotonic, the model's search ends on the highest code with d(c) ≤ 0 on each of them, and every one ends inside the range, with out(f) + v_c between −0.51 and +0.45 mV. Their steps of one code lie between 0.58 and 1.21 mV, and on 220 of them the step furthest from the mean is the MSB carry (63 to 64).

## Bench

The generator rounds every value to whole microvolts and runs the SAR on the rounded values, so Icarus and Python decide alike. It writes the cases to a temporary file that tests/rtl/calibration_logic_trim_tb.sv reads with $fscanf. A missing, short, garbled or overlong file stops the bench with $fatal, and benches/logic.py then exits with an error, as it does when the generator fails or the bench runs fewer cases than written.

For each case the bench holds rst_n low for three cycles, releases it at the case's phase after a rising edge, and latches comp 2 ns after each rising strobe from d at the code of that moment. Every fourth case is released within 100 ps either side of a rising edge, and the others step through the 20 ns period. After done it toggles comp for ten cycles. A case fails when any of these does not hold:

- the reset state is code 64 with cal, strobe and done low,
- cal rises once, within three clock periods of the release, and falls once, not before the last strobe ends,
- strobe rises exactly seven times, always with cal high, and code moves only while cal is high,
- done rises exactly once, 20 ns after cal falls and at most 1 µs after the release, and never falls,
- code, cal and strobe do not move after done,
- the final code equals the model's search and satisfies the sign-change rule above.

## Results

`python3 benches/logic.py` printed `failures = 0` and `unknown_outputs = 0`. `signoff sim signoff/apace_quad.toml logic --corner tt` took under 2 s. The inverted-decision fault (tests/faults/logic_inverted_decision.patch), applied to a copy of the tree, gave `failures = 6199` in the CI run of f6cafd9 (doc/runs/ci.md).
