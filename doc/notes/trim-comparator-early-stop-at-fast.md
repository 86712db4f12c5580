# Trim: the comparator bench loses samples at fast

`signoff sim signoff/apace_quad.toml comparator --corner fast --out build/work/trim/comp_fast` gave no offset on 12 of its 40 mismatch samples (exit status 1, 1203 s of CPU). The comparator_offset row runs its samples at tt only, where all 40 decide, so CI never showed it.

## Cause

The SR latch behind the comparator starts high at the operating point, and the first strobe (rising at 30 ns) pulls comp low only when it falls, about 40.5 ns into the run at fast. The deck ends the run with `stop when time > 40n when v(comp) > 2.8`, so on those samples comp is still high from the start when the stop is armed, the run ends near 40 ns, and the trip measure finds no rising edge. A copy of the deck that saved v(comp) without the stop showed comp at 3.58 V at 40.0 ns and 0 V at 41 ns on sample 2, and that sample then tripped at 880.6 ns with an offset of 0.116 mV.

## Fix

Arm the stop after the first decision and before the second strobe (50 ns), for example `stop when time > 49n when v(comp) > 2.8` in benches/comparator.sp. An input of −4 mV is applied until 40 ns, so a comparator that is still high at 49 ns has an offset beyond the ramp and fails the trip measure as it should. A copy of the deck with only that change, run as bench comparator_probe over the same 40 seeds at fast (build/work/trim/comp_fast_stop49, 1562 s of CPU), decided on all 40 samples with 0.975 mV of sigma. The 28 samples that also decided in the unchanged deck agree with it within 0.03 mV.

benches/comparator.sp now carries that change. Rerun on the committed deck (`signoff sim signoff/apace_quad.toml comparator --corner fast -j 2`), all 40 samples decided with 0.9755 mV of sigma, and model/trim_fast.csv was written from that run.
