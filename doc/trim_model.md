# Trim model and the self-checking logic bench

The controller is checked in Icarus against comparator decisions that model/trim.py computes for fixed cases: 512 drawn dies (seeds 0 to 511) and directed offsets beyond each code's range, with releases spread over the clock period. `python3 benches/logic.py` runs it after the controller's own testbench and the reset testbench, and prints `failures` and `unknown_outputs`, which the locked rows logic_bench and logic_reset read.

## Trim model

The output offset of a die is a straight line in X. During the trim it is, in mV at the output:

| phase | cal | xcal | output seen by the comparator |
|---|---|---|---|
| difference search, X = 0 | 1 | 1 | zero + Sd[d] − half_d |
| common search, applied X (+FS) | 1 | 0 | zero + slope + Sd[d] + Sc[c] − half_c |
| after done | 0 | 0 | zero + slope·X/FS + Sd[d] + Sc[c]·X/FS |

Sc and Sd are the DAC tables (the output at code k less that at code 64), and half_c and half_d the half steps of the unit sinks that act while cal and xcal are high. The comparator adds its offset to each decision. Because the common code's effect is proportional to X, the common search cannot disturb what the difference search set at X = 0, so the two searches are orthogonal and each runs once.

A die is drawn from its seed with numpy's default generator.

| quantity | draw | default |
|---|---|---|
| offset at X = 0 | normal | σ 8.1 mV |
| slope, the rest of the offset at +FS | normal, apart from the offset at X = 0 | σ √(11.8² − 8.1²) mV |
| current of the sink of bit k, each section | nominal times (1 − gm/Id · ΔVt) | ΔVt σ = 7 mV/√(W·L) over the 2^k fingers of 2.8 × 4 µm |
| comparator offset | normal | σ from the corner's trim file |

The offset sigmas come from the single core's 20 mismatch samples at tt and serve for case coverage only. The error model (doc/error_model.md, doc/runs/records.md) runs the same search through `trim.orthogonal_search`, with the law's output in place of the tables.

The DAC tables come from model/trim_tt.csv, trim_slow.csv and trim_fast.csv, which `make trim-params` writes from the dac_codes bench (common code at +FS) and the dac_codes_difference bench (difference code at X = 0). The committed files were written on 2026-12-25 on the twin-half-cell core, with each corner's comparator sigma from its own 40 samples (0.83, 0.78 and 0.90 mV at tt, slow and fast). At tt the difference code's step is 1.43 mV against the common code's 0.90 mV at +FS, and its range is ±90 mV against ±57 mV. A file that holds one table, as the single core's did, is still read for both codes, and model/trim.py says so when it does.

## Bench

The generator rounds every value to whole microvolts and runs both searches on the rounded values, so Icarus and Python decide alike. It writes the cases to a temporary file that tests/rtl/calibration_logic_trim_tb.sv reads with $fscanf. A missing, short, garbled or overlong file stops the bench with $fatal.

For each case the bench holds rst_n low for three cycles, releases it at the case's phase after a rising edge, and latches comp 2 ns after each rising strobe from the output of that moment. Every fourth case is released within 100 ps either side of a rising edge, and the others step through the period. The bench counts a failure unless:

- the reset state is both codes at 64 with cal, xcal, strobe and done low,
- cal and xcal rise together once, within three clock periods of the release, xcal falls with the last difference bit and cal with the last common bit,
- strobe rises exactly seven times in each search, always with cal high, the difference code moves only while xcal is high and the common code only while cal is high and xcal low,
- done rises exactly once, 20 ns after cal falls and at most 1 µs after the release, and never falls,
- nothing moves after done,
- both final codes equal the model's search and each lies at its output's sign change.

## Results

`python3 benches/logic.py` printed `failures = 0` and `unknown_outputs = 0` on this build, with 525 trim cases and the longest trim 740 ns from the release (done rises on the 37th rising edge after it). The inverted-decision fault (tests/faults/logic_inverted_decision.patch), applied to a copy of the tree, gave `failures = 15278` when the patch was written. The flow bench routed the controller with no violation and a worst slack of 0.29 ns at the slow Liberty corner and 0.12 ns at the fast one.
