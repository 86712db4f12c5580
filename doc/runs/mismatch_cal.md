# Offset and feedthrough over 20 mismatch samples at slow and fast

Written by benches/extra_report.py from the run `make mismatch` of 2026-12-23. Rows that are not met are printed as such.
Simulated from the extracted layout: core. From the schematic: bias, cal_switch, comparator, level_down, level_up, load, trim_dac, xconv. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from reset release to trim done, X at +FS and Y quiet, 50 MHz clock | at most 1000 | 385.27 | ns | fast | 385.26 | 385.27 | met on the schematic |
| magnitude of the output offset after trim at +FS X, where the trim runs, with the logic acting | at most 6 | 0.41621 | mV | slow | 0.3566 | 0.41621 | met on the schematic |
| magnitude of the output offset after trim at +FS X over 20 fixed-seed mismatch runs | at most 6 | 3.0609 | mV | fast sample 20 | 0.019908 | 3.0609 | met on the schematic |
| magnitude of the output offset before trim, reported | no limit | 16.636 | mV | slow sample 1 | 0.24103 | 28.965 | measured on the schematic (stretch) |
| Y feedthrough at Vx = 0 after trim, below full-scale gain, at 100 MHz | at least 34 | 86.056 | dB | slow | 86.056 | 93.461 | met on the schematic |
| Y feedthrough at Vx = 0 after trim over the 20 mismatch runs | at least 34 | 38.599 | dB | fast sample 18 | 38.599 | 77.966 | met on the schematic |
| output offset at X = 0 with Y quiet, after the trim at +FS X, over the 20 mismatch runs; the trim acts in the log domain, so output-side offsets stay | at most 6 | 18.34 | mV | slow sample 16 | 1.0887 | 18.34 | missed on the schematic (stretch) |
| output offset at -FS X with Y quiet, after the trim at +FS X, over the 20 mismatch runs | at most 6 | 37.763 | mV | slow sample 16 | 0.38113 | 37.763 | missed on the schematic (stretch) |
| peak output step at cal exit against the trimmed output, X at +FS and Y quiet; a tenth of the 200 mV full-scale output | at most 20 | 8.9056 | mV | fast | 4.8547 | 8.9056 | met on the schematic |
| from the fall of cal until the output stays within 1 mV of its trimmed value; done rises one 20 ns clock period after cal falls, so the output is settled when done rises | at most 20 | 6.031 | ns | fast | 5.222 | 6.031 | met on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| trim_time | 385.3 | 385.3 | ns | schematic | slow 385.3, fast 385.3 |
| offset | 0.3566 | 0.4162 | mV | schematic | slow 0.4162, fast 0.3566 |
| offset_mismatch | 0.01991 | 3.061 | mV | schematic | slow sample 1 0.6461, slow sample 2 0.1748, slow sample 3 0.5568, slow sample 4 0.6265, slow sample 5 0.6209, slow sample 6 0.1761, slow sample 7 0.1866, slow sample 8 1.067, slow sample 9 0.5156, slow sample 10 0.3298, slow sample 11 2.425, slow sample 12 1.746, slow sample 13 0.1727, slow sample 14 1.916, slow sample 15 2.316, slow sample 16 1.123, slow sample 17 0.7246, slow sample 18 0.8986, slow sample 19 0.29, slow sample 20 2.565, fast sample 1 1.253, fast sample 2 0.04238, fast sample 3 0.08332, fast sample 4 0.9631, fast sample 5 0.1657, fast sample 6 0.192, fast sample 7 0.01991, fast sample 8 1.376, fast sample 9 0.09364, fast sample 10 0.7436, fast sample 11 2.557, fast sample 12 0.8405, fast sample 13 0.06898, fast sample 14 1.068, fast sample 15 1.964, fast sample 16 1.137, fast sample 17 0.7673, fast sample 18 1.188, fast sample 19 0.2389, fast sample 20 3.061 |
| offset_before_trim | 0.241 | 28.96 | mV | schematic | slow sample 1 16.64, slow sample 2 13.37, slow sample 3 14.85, slow sample 4 15.99, slow sample 5 5.738, slow sample 6 16.18, slow sample 7 8.375, slow sample 8 3.101, slow sample 9 13.83, slow sample 10 6.748, slow sample 11 4.928, slow sample 12 9.892, slow sample 13 11.07, slow sample 14 0.8965, slow sample 15 6.782, slow sample 16 28.96, slow sample 17 6.927, slow sample 18 2.162, slow sample 19 1.296, slow sample 20 5.49, fast sample 1 18.51, fast sample 2 15.51, fast sample 3 14.16, fast sample 4 15.82, fast sample 5 6.474, fast sample 6 15.92, fast sample 7 9.093, fast sample 8 2.815, fast sample 9 13.08, fast sample 10 5.656, fast sample 11 5.043, fast sample 12 11.53, fast sample 13 11.46, fast sample 14 2.077, fast sample 15 7.833, fast sample 16 28.31, fast sample 17 6.556, fast sample 18 2.958, fast sample 19 0.241, fast sample 20 5.082 |
| feedthrough | 86.06 | 93.46 | dB | schematic | slow 86.06, fast 93.46 |
| feedthrough_mismatch | 38.6 | 77.97 | dB | schematic | slow sample 1 55.98, slow sample 2 52.74, slow sample 3 49.54, slow sample 4 60.15, slow sample 5 58.91, slow sample 6 65.49, slow sample 7 51.98, slow sample 8 53.17, slow sample 9 51.13, slow sample 10 45.63, slow sample 11 51.44, slow sample 12 58.24, slow sample 13 55.73, slow sample 14 59.66, slow sample 15 46.2, slow sample 16 49.26, slow sample 17 58.77, slow sample 18 41.46, slow sample 19 64.63, slow sample 20 63.19, fast sample 1 49.15, fast sample 2 52.81, fast sample 3 50.34, fast sample 4 58.74, fast sample 5 55.26, fast sample 6 53.45, fast sample 7 53.91, fast sample 8 48.11, fast sample 9 62.7, fast sample 10 44.69, fast sample 11 46.76, fast sample 12 69.24, fast sample 13 77.97, fast sample 14 68.63, fast sample 15 46.5, fast sample 16 43.32, fast sample 17 46.64, fast sample 18 38.6, fast sample 19 57.15, fast sample 20 69.64 |
| offset_zero_x | 1.089 | 18.34 | mV | schematic | slow sample 1 17.45, slow sample 2 6.669, slow sample 3 1.174, slow sample 4 15.78, slow sample 5 10.64, slow sample 6 11.87, slow sample 7 10.87, slow sample 8 7.575, slow sample 9 8.82, slow sample 10 4.56, slow sample 11 6.359, slow sample 12 1.089, slow sample 13 11.52, slow sample 14 5.891, slow sample 15 12.8, slow sample 16 18.34, slow sample 17 13.68, slow sample 18 8.596, slow sample 19 2.236, slow sample 20 8.365, fast sample 1 17.75, fast sample 2 8.03, fast sample 3 1.242, fast sample 4 16.04, fast sample 5 11.8, fast sample 6 11.1, fast sample 7 10.74, fast sample 8 8.14, fast sample 9 8.534, fast sample 10 3.933, fast sample 11 6.882, fast sample 12 1.618, fast sample 13 11.87, fast sample 14 7.054, fast sample 15 13.59, fast sample 16 18.32, fast sample 17 13.92, fast sample 18 8.314, fast sample 19 3.543, fast sample 20 8.455 |
| offset_negative_x | 0.3811 | 37.76 | mV | schematic | slow sample 1 35.51, slow sample 2 13.17, slow sample 3 2.965, slow sample 4 32.11, slow sample 5 20.63, slow sample 6 23.86, slow sample 7 21.85, slow sample 8 16.2, slow sample 9 17.09, slow sample 10 9.481, slow sample 11 10.24, slow sample 12 0.3811, slow sample 13 23.17, slow sample 14 9.847, slow sample 15 27.85, slow sample 16 37.76, slow sample 17 26.55, slow sample 18 18.05, slow sample 19 4.829, slow sample 20 19.25, fast sample 1 36.74, fast sample 2 16.11, fast sample 3 2.606, fast sample 4 33, fast sample 5 23.74, fast sample 6 21.96, fast sample 7 21.42, fast sample 8 17.65, fast sample 9 17.14, fast sample 10 7.126, fast sample 11 11.16, fast sample 12 2.371, fast sample 13 23.79, fast sample 14 13.03, fast sample 15 29.11, fast sample 16 37.76, fast sample 17 27.01, fast sample 18 17.81, fast sample 19 6.887, fast sample 20 19.94 |
| cal_exit_step | 4.855 | 8.906 | mV | schematic | slow 4.855, fast 8.906 |
| cal_exit_settling | 5.222 | 6.031 | ns | schematic | slow 5.222, fast 6.031 |

The signoff sim run ended with exit status 0.
