# Offset and feedthrough over 20 mismatch samples at slow and fast

Written by benches/extra_report.py from the run `make mismatch` of 2026-12-23. Rows that are not met are printed as such.
Simulated from the extracted layout: core. From the schematic: bias, cal_switch, comparator, level_down, level_up, load, trim_dac, xconv. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from reset release to trim done, X at +FS and Y quiet, 50 MHz clock | at most 1000 | 385.28 | ns | fast | 385.27 | 385.28 | met on the schematic |
| magnitude of the output offset after trim at +FS X, where the trim runs, with the logic acting | at most 6 | 0.41221 | mV | slow | 0.35462 | 0.41221 | met on the schematic |
| magnitude of the output offset after trim at +FS X over 20 fixed-seed mismatch runs | at most 6 | 2.7658 | mV | slow sample 17 | 0.019666 | 2.7658 | met on the schematic |
| magnitude of the output offset before trim, reported | no limit | 16.1 | mV | slow sample 1 | 0.0153 | 29.244 | measured on the schematic (stretch) |
| Y feedthrough at Vx = 0 after trim, below full-scale gain, at 100 MHz | at least 34 | 85.065 | dB | fast | 85.065 | 85.288 | met on the schematic |
| Y feedthrough at Vx = 0 after trim over the 20 mismatch runs | at least 34 | 33.268 | dB | fast sample 15 | 33.268 | 64.438 | missed on the schematic |
| output offset at X = 0 with Y quiet, after the trim at +FS X, over the 20 mismatch runs; the trim acts in the log domain, so output-side offsets stay | at most 6 | 19.052 | mV | slow sample 16 | 1.191 | 19.052 | missed on the schematic (stretch) |
| output offset at -FS X with Y quiet, after the trim at +FS X, over the 20 mismatch runs | at most 6 | 37.141 | mV | slow sample 16 | 2.6722 | 37.141 | missed on the schematic (stretch) |
| peak output step at cal exit against the trimmed output, X at +FS and Y quiet; a tenth of the 200 mV full-scale output | at most 20 | 8.9054 | mV | fast | 4.8129 | 8.9054 | met on the schematic |
| from the fall of cal until the output stays within 1 mV of its trimmed value; done rises one 20 ns clock period after cal falls, so the output is settled when done rises | at most 20 | 6.098 | ns | fast | 5.218 | 6.098 | met on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| trim_time | 385.3 | 385.3 | ns | schematic | slow 385.3, fast 385.3 |
| offset | 0.3546 | 0.4122 | mV | schematic | slow 0.4122, fast 0.3546 |
| offset_mismatch | 0.01967 | 2.766 | mV | schematic | slow sample 1 1.115, slow sample 2 0.9368, slow sample 3 1.143, slow sample 4 0.4682, slow sample 5 0.3413, slow sample 6 0.4374, slow sample 7 0.4643, slow sample 8 0.5778, slow sample 9 0.3677, slow sample 10 0.2007, slow sample 11 0.4877, slow sample 12 0.164, slow sample 13 0.135, slow sample 14 0.9196, slow sample 15 0.08884, slow sample 16 0.8864, slow sample 17 2.766, slow sample 18 0.1656, slow sample 19 0.01967, slow sample 20 0.1681, fast sample 1 0.6061, fast sample 2 0.08021, fast sample 3 1.351, fast sample 4 0.9994, fast sample 5 1.112, fast sample 6 1.348, fast sample 7 1.25, fast sample 8 0.661, fast sample 9 0.5043, fast sample 10 0.2889, fast sample 11 1.221, fast sample 12 0.06075, fast sample 13 0.06465, fast sample 14 1.06, fast sample 15 0.2503, fast sample 16 1.228, fast sample 17 2.708, fast sample 18 0.8752, fast sample 19 0.3577, fast sample 20 0.5158 |
| offset_before_trim | 0.0153 | 29.24 | mV | schematic | slow sample 1 16.1, slow sample 2 8.978, slow sample 3 11.38, slow sample 4 9.77, slow sample 5 0.8509, slow sample 6 18.73, slow sample 7 10.56, slow sample 8 7.655, slow sample 9 14.79, slow sample 10 4.047, slow sample 11 4.574, slow sample 12 6.027, slow sample 13 5.121, slow sample 14 7.031, slow sample 15 6.005, slow sample 16 29.24, slow sample 17 1.039, slow sample 18 0.1708, slow sample 19 0.0153, slow sample 20 1.82, fast sample 1 16.89, fast sample 2 9.077, fast sample 3 9.65, fast sample 4 9.806, fast sample 5 3.174, fast sample 6 18.68, fast sample 7 11.09, fast sample 8 7.229, fast sample 9 13.47, fast sample 10 2.851, fast sample 11 6.235, fast sample 12 4.856, fast sample 13 3.976, fast sample 14 9.374, fast sample 15 6.026, fast sample 16 28.33, fast sample 17 3.743, fast sample 18 0.8592, fast sample 19 0.3524, fast sample 20 0.2649 |
| feedthrough | 85.06 | 85.29 | dB | schematic | slow 85.29, fast 85.06 |
| feedthrough_mismatch | 33.27 | 64.44 | dB | schematic | slow sample 1 51.51, slow sample 2 42.75, slow sample 3 43.47, slow sample 4 43.67, slow sample 5 48.7, slow sample 6 49, slow sample 7 64.44, slow sample 8 46.95, slow sample 9 44.39, slow sample 10 40.23, slow sample 11 46.49, slow sample 12 53.51, slow sample 13 53.58, slow sample 14 39.75, slow sample 15 35.53, slow sample 16 42.91, slow sample 17 43.71, slow sample 18 59.09, slow sample 19 46.45, slow sample 20 48.99, fast sample 1 48.39, fast sample 2 39.34, fast sample 3 42.22, fast sample 4 41.29, fast sample 5 45.5, fast sample 6 49.36, fast sample 7 51.56, fast sample 8 46.41, fast sample 9 40.37, fast sample 10 38.12, fast sample 11 43.12, fast sample 12 44.47, fast sample 13 53.43, fast sample 14 37.13, fast sample 15 33.27, fast sample 16 39.17, fast sample 17 44.99, fast sample 18 59.12, fast sample 19 46.24, fast sample 20 43.77 |
| offset_zero_x | 1.191 | 19.05 | mV | schematic | slow sample 1 16.99, slow sample 2 2.237, slow sample 3 2.155, slow sample 4 9.569, slow sample 5 4.159, slow sample 6 14.41, slow sample 7 8.246, slow sample 8 12.13, slow sample 9 9.869, slow sample 10 1.956, slow sample 11 6.573, slow sample 12 2.616, slow sample 13 5.531, slow sample 14 2.153, slow sample 15 12.11, slow sample 16 19.05, slow sample 17 5.527, slow sample 18 6.175, slow sample 19 3.572, slow sample 20 4.592, fast sample 1 16.29, fast sample 2 1.521, fast sample 3 3.173, fast sample 4 9.993, fast sample 5 2.252, fast sample 6 13.81, fast sample 7 8.469, fast sample 8 12.57, fast sample 9 8.909, fast sample 10 1.191, fast sample 11 5.661, fast sample 12 4.957, fast sample 13 4.345, fast sample 14 4.395, fast sample 15 11.81, fast sample 16 18.89, fast sample 17 3.48, fast sample 18 6.184, fast sample 19 3.68, fast sample 20 3.568 |
| offset_negative_x | 2.672 | 37.14 | mV | schematic | slow sample 1 32.82, slow sample 2 3.525, slow sample 3 5.407, slow sample 4 19.55, slow sample 5 7.92, slow sample 6 28.33, slow sample 7 16.88, slow sample 8 23.67, slow sample 9 20.09, slow sample 10 3.733, slow sample 11 13.59, slow sample 12 5.47, slow sample 13 10.88, slow sample 14 3.42, slow sample 15 24.26, slow sample 16 37.14, slow sample 17 8.203, slow sample 18 12.46, slow sample 19 7.186, slow sample 20 9.29, fast sample 1 31.92, fast sample 2 2.961, fast sample 3 7.666, fast sample 4 20.97, fast sample 5 3.346, fast sample 6 26.24, fast sample 7 18.13, fast sample 8 24.48, fast sample 9 18.33, fast sample 10 2.672, fast sample 11 12.52, fast sample 12 10.04, fast sample 13 8.719, fast sample 14 7.77, fast sample 15 23.4, fast sample 16 36.45, fast sample 17 4.194, fast sample 18 13.21, fast sample 19 7.034, fast sample 20 7.617 |
| cal_exit_step | 4.813 | 8.905 | mV | schematic | slow 4.813, fast 8.905 |
| cal_exit_settling | 5.218 | 6.098 | ns | schematic | slow 5.218, fast 6.098 |

The signoff sim run ended with exit status 1.
