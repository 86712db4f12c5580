# Records: the offset away from +FS X after the trim

The trim runs at +FS X and holds its code for every other X. Over the 500 seeds of the model records at tt (doc/runs/records.md, `make records`), the offset after the trim stays within 6 mV at +FS on every die, but only 271 of 500 dies are within 6 mV at X = 0 and 144 of 500 at −FS. The worst offsets are 28.0 mV at X = 0 and 54.7 mV at −FS, with a sigma of 8.3 and 16.3 mV. The transistors show the same behaviour over the 20 samples of the cal bench (18.5 and 37.8 mV worst, 10.6 and 21.7 mV rms, CI run of fb30f60), and the model's sigma is 22 to 25 % below their rms, which over 20 samples is itself uncertain by about 16 %.

## Cause

The DAC moves the diode bases, so its correction passes through the quads in proportion to X. At X = 0 the quad tails are equal and the diode-base shift does not reach the output. What remains there is set by the offsets that act after the log voltage. Taken one at a time in the model, the quads' own ΔVbe gives 5.4 mV of sigma each, the followers 2.0 mV and the load resistors 1.4 mV. The Y pair, the diodes, the X pair and the tails give none at X = 0. The followers, the loads and the difference between the two quads' ΔVbe give the same offset at every X, while the trim's correction is proportional to X. The trim nulls the sum at +FS, so the offset after the trim falls on a line that crosses zero at +FS, and it is twice as large at −FS as at X = 0.

## Fix

Larger quads cannot reach the limit on their own, because the followers and the load resistors alone give 2.4 mV of sigma at X = 0 and twice that at −FS. A second trim that is output-referred and runs at X = 0 would null the quads, the load and the followers together, and it is not built. The rows that judge the offset at X = 0 and at −FS stay as unmet stretch rows.
