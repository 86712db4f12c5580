# Offset and feedthrough over 20 mismatch samples at slow and fast

Written by benches/extra_report.py from the run `make mismatch` of 2026-12-24. Rows that are not met are printed as such.
Simulated from the extracted layout: cal_switch, core, load, xconv. From the schematic: bias, comparator, level_down, level_up, trim_dac. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from reset release to trim done, X at +FS and Y quiet, 50 MHz clock | at most 1000 | 385.28 | ns | fast | 385.26 | 385.28 | met on the schematic |
| magnitude of the output offset after trim at +FS X, where the trim runs, with the logic acting | at most 6 | 0.41827 | mV | slow | 0.32189 | 0.41827 | met on the schematic |
| magnitude of the output offset after trim at +FS X over 20 fixed-seed mismatch runs | at most 6 | 2.0314 | mV | fast sample 17 | 0.0080114 | 2.0314 | met on the schematic |
| magnitude of the output offset before trim, reported | no limit | 6.0244 | mV | slow sample 1 | 0.12195 | 42.676 | measured on the schematic (stretch) |
| Y feedthrough at Vx = 0 after trim, below full-scale gain, at 100 MHz | at least 34 | 89.304 | dB | fast | 89.304 | 90.543 | met on the schematic |
| Y feedthrough at Vx = 0 after trim over the 20 mismatch runs | at least 34 | 41.863 | dB | fast sample 14 | 41.863 | 80.718 | met on the schematic |
| output offset at X = 0 with Y quiet, after the trim at +FS X, over the 20 mismatch runs; the trim acts in the log domain, so output-side offsets stay | at most 6 | 13.251 | mV | slow sample 19 | 0.075538 | 13.251 | missed on the schematic (stretch) |
| output offset at -FS X with Y quiet, after the trim at +FS X, over the 20 mismatch runs | at most 6 | 25.484 | mV | slow sample 19 | 0.42647 | 25.484 | missed on the schematic (stretch) |
| peak output step at cal exit against the trimmed output, X at +FS and Y quiet; a tenth of the 200 mV full-scale output | at most 20 | 3.9194 | mV | fast | 1.6527 | 3.9194 | met on the schematic |
| peak output step at cal exit against the trimmed output at ff, bcs, -40 C, 3.6 V | at most 20 | 3.3664 | mV | fast temp=-40 | 1.6527 | 3.3664 | met on the schematic |
| from the fall of cal until the output stays within 1 mV of its trimmed value; done rises one 20 ns clock period after cal falls, so the output is settled when done rises | at most 20 | 6.446 | ns | fast | 3.981 | 6.446 | met on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| trim_time | 385.3 | 385.3 | ns | schematic | slow 385.3, fast 385.3 |
| offset | 0.3219 | 0.4183 | mV | schematic | slow 0.4183, fast 0.3219 |
| offset_mismatch | 0.008011 | 2.031 | mV | schematic | slow sample 1 0.1257, slow sample 2 0.03392, slow sample 3 0.2459, slow sample 4 1.433, slow sample 5 1.133, slow sample 6 0.008011, slow sample 7 0.3264, slow sample 8 0.9265, slow sample 9 1.147, slow sample 10 1.231, slow sample 11 0.1328, slow sample 12 0.8413, slow sample 13 1.155, slow sample 14 1.646, slow sample 15 0.9941, slow sample 16 0.1279, slow sample 17 1.55, slow sample 18 1.503, slow sample 19 0.9622, slow sample 20 0.7694, fast sample 1 0.4929, fast sample 2 0.3681, fast sample 3 0.02432, fast sample 4 1.506, fast sample 5 0.5871, fast sample 6 0.3276, fast sample 7 0.4493, fast sample 8 0.8778, fast sample 9 1.68, fast sample 10 1.6, fast sample 11 0.3941, fast sample 12 0.2369, fast sample 13 0.912, fast sample 14 1.111, fast sample 15 1.17, fast sample 16 0.3158, fast sample 17 2.031, fast sample 18 1.328, fast sample 19 1.645, fast sample 20 0.479 |
| offset_before_trim | 0.1219 | 42.68 | mV | schematic | slow sample 1 6.024, slow sample 2 14.18, slow sample 3 22.03, slow sample 4 14.73, slow sample 5 10.33, slow sample 6 24.36, slow sample 7 9.878, slow sample 8 10.5, slow sample 9 1.956, slow sample 10 20.91, slow sample 11 0.1219, slow sample 12 20.55, slow sample 13 16.56, slow sample 14 15.63, slow sample 15 5.19, slow sample 16 12.52, slow sample 17 17.04, slow sample 18 10.83, slow sample 19 42.68, slow sample 20 5.314, fast sample 1 4.953, fast sample 2 12.85, fast sample 3 18.86, fast sample 4 14.29, fast sample 5 10, fast sample 6 24.24, fast sample 7 9.34, fast sample 8 8.196, fast sample 9 2.862, fast sample 10 18.85, fast sample 11 0.3755, fast sample 12 16.77, fast sample 13 15.8, fast sample 14 12.16, fast sample 15 4.804, fast sample 16 10.21, fast sample 17 15.62, fast sample 18 7.631, fast sample 19 37.83, fast sample 20 3.203 |
| feedthrough | 89.3 | 90.54 | dB | schematic | slow 90.54, fast 89.3 |
| feedthrough_mismatch | 41.86 | 80.72 | dB | schematic | slow sample 1 56.38, slow sample 2 49.43, slow sample 3 52.52, slow sample 4 62.84, slow sample 5 46.63, slow sample 6 45.42, slow sample 7 43.99, slow sample 8 60.79, slow sample 9 49.24, slow sample 10 80.72, slow sample 11 52.98, slow sample 12 54.15, slow sample 13 56.28, slow sample 14 44.73, slow sample 15 42.3, slow sample 16 51.62, slow sample 17 47.73, slow sample 18 44.12, slow sample 19 54.97, slow sample 20 52.88, fast sample 1 55.74, fast sample 2 54.81, fast sample 3 66.51, fast sample 4 75.83, fast sample 5 42.27, fast sample 6 45.52, fast sample 7 44.43, fast sample 8 48.69, fast sample 9 46.23, fast sample 10 63.88, fast sample 11 53.14, fast sample 12 58.9, fast sample 13 58.72, fast sample 14 41.86, fast sample 15 44.17, fast sample 16 50.26, fast sample 17 43.57, fast sample 18 42.34, fast sample 19 58.25, fast sample 20 46.12 |
| offset_zero_x | 0.07554 | 13.25 | mV | schematic | slow sample 1 1.71, slow sample 2 7.466, slow sample 3 10.33, slow sample 4 1.504, slow sample 5 4.112, slow sample 6 8.664, slow sample 7 1.993, slow sample 8 2.464, slow sample 9 4.498, slow sample 10 1.318, slow sample 11 7.093, slow sample 12 8.018, slow sample 13 0.5651, slow sample 14 5.704, slow sample 15 10.79, slow sample 16 10.85, slow sample 17 1.122, slow sample 18 5.888, slow sample 19 13.25, slow sample 20 5.771, fast sample 1 1.898, fast sample 2 6.923, fast sample 3 8.256, fast sample 4 1.769, fast sample 5 4.261, fast sample 6 9.893, fast sample 7 2.007, fast sample 8 1.716, fast sample 9 3.207, fast sample 10 1.738, fast sample 11 6.929, fast sample 12 5.449, fast sample 13 0.07554, fast sample 14 3.205, fast sample 15 10.42, fast sample 16 8.171, fast sample 17 0.8024, fast sample 18 3.973, fast sample 19 12.64, fast sample 20 4.52 |
| offset_negative_x | 0.4265 | 25.48 | mV | schematic | slow sample 1 3.278, slow sample 2 14.91, slow sample 3 20.34, slow sample 4 1.585, slow sample 5 9.375, slow sample 6 17.35, slow sample 7 4.325, slow sample 8 5.839, slow sample 9 7.786, slow sample 10 1.438, slow sample 11 14.03, slow sample 12 16.82, slow sample 13 2.267, slow sample 14 12.99, slow sample 15 22.52, slow sample 16 21.49, slow sample 17 0.7015, slow sample 18 13.22, slow sample 19 25.48, slow sample 20 12.26, fast sample 1 4.282, fast sample 2 13.48, fast sample 3 16.44, fast sample 4 2.039, fast sample 5 9.131, fast sample 6 19.46, fast sample 7 3.567, fast sample 8 4.302, fast sample 9 4.697, fast sample 10 1.896, fast sample 11 13.45, fast sample 12 11.1, fast sample 13 1.052, fast sample 14 7.47, fast sample 15 22, fast sample 16 16.62, fast sample 17 0.4265, fast sample 18 9.246, fast sample 19 23.6, fast sample 20 9.496 |
| cal_exit_step | 1.653 | 3.919 | mV | schematic | slow 1.653, fast 3.919 |
| cal_exit_step_fast_cold | 1.653 | 3.366 | mV | schematic | slow temp=-40 1.653, fast temp=-40 3.366 |
| cal_exit_settling | 3.981 | 6.446 | ns | schematic | slow 3.981, fast 6.446 |

The signoff sim run ended with exit status 0.
