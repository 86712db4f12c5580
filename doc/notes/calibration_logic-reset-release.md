# Calibration logic: reset release near a clock edge

The first controller took rst_n straight to the asynchronous reset of every flop and raised cal only at step 0. When rst_n rises within the recovery window of a rising clock edge, some flops can leave reset on that edge and others on the next. The step counter can then advance past step 0 while cal stays low, so the search runs with live Y and without the half-step unit, and done still rises.

The fix has two parts:

- rst_n clears a two-stage synchroniser, and the search flops are reset by its second stage. Assertion is still asynchronous, but every search flop leaves reset on the same edge, one edge after the second stage rises, whatever the phase of the release.
- cal is set again on every cycle up to the last bit rather than once at step 0, so it is the complement of done except for the cycle between the last bit and done.

The synchroniser adds two clock cycles between the release and the first active edge. To keep done at the same time, the search holds code 64 for two cycles after cal rises instead of four. With the benches' release at 700 ns and rising edges at 605 + 20k ns, the sequence is as follows.

| event | edge after release | time (ns) | before the fix (ns) |
|---|---|---|---|
| synchroniser stages rise | 1, 2 | 705, 725 | |
| cal rises | 3 | 745 | 705 |
| first strobe (bit 6) | 6 | 805 | 805 |
| bit 0 resolved, cal falls | 19 | 1065 | 1065 |
| done rises | 20 | 1085 | 1085 |

Code, strobe and done move on the same edges as before, so the trim takes 385 ns and no bench window moves. The output has 60 ns instead of 100 ns to settle from the cal entry step before the first strobe. That step was about 4 mV at tt and is as fast as the exit step, which settles within 1 mV in about 7 ns. In general cal rises on the third rising edge after the release, 40 to 60 ns after it depending on the phase.

The benches that run the trim were rerun at tt with the synchronised controller (`signoff sim signoff/apace_quad.toml BENCH --corner tt`, with `--samples 0` except for the cal run over the 20 samples). Every figure equals the one printed by the CI run before the change.

| bench | figure | tt |
|---|---|---|
| cal | trim_ns | 385.3 |
| cal | offset_mv, nominal and worst of 20 samples | 0.40, 3.02 |
| cal | feedthrough_db, worst of 20 samples | 39.9 |
| cal | glitch_mv, settle_ns | 5.30, 5.73 |
| cal_live | offset_mv at 3.3 V and 3.6 V | 0.40, 0.41 |
| top | quadrant_error_pct | 2.97 |

## Checks

Icarus has no recovery or removal timing, so releasing rst_n close to an edge in simulation cannot show the old fault, and the old controller passes the self-checking bench. The logic bench therefore also reads the RTL with Yosys and fails unless rst_n reaches exactly two flop bits, the first loading a constant 1 and the second the first, and every other flop takes its asynchronous reset from the second. The old controller gives one failure there (rst_n reaches 22 flop bits).

The self-checking bench releases rst_n at a different phase for each of its 521 cases, 131 of them within 100 ps either side of a rising edge, and checks the sequence in the table above for either synchroniser delay (see doc/trim_model.md).
