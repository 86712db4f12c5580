# Offset and feedthrough over 20 mismatch samples at slow and fast

Written by benches/extra_report.py from the run `make mismatch-cal` of 2026-12-24. Rows that are not met are printed as such.
Simulated from the extracted layout: cal_switch, core, load, xconv. From the schematic: bias, comparator, level_down, level_up, trim_dac. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from reset release to trim done, X at +FS and Y quiet, 50 MHz clock | at most 1000 | 725.27 | ns | fast | 725.26 | 725.27 | met on the schematic |
| magnitude of the output offset after trim at +FS X, where the trim runs, with the logic acting | at most 6 | 0.37217 | mV | slow | 0.24667 | 0.37217 | met on the schematic |
| magnitude of the output offset after trim at +FS X over 20 fixed-seed mismatch runs | at most 6 | 2.9019 | mV | fast sample 8 | 0.04804 | 2.9019 | met on the schematic |
| magnitude of the output offset before trim, reported | no limit | 0.52516 | mV | slow sample 1 | 0.52516 | 34.931 | measured on the schematic (stretch) |
| Y feedthrough at Vx = 0 after trim, below full-scale gain, at 100 MHz | at least 34 | 61.372 | dB | slow | 61.372 | 65.305 | met on the schematic |
| Y feedthrough at Vx = 0 after trim over the 20 mismatch runs | at least 34 | 39.838 | dB | fast sample 9 | 39.838 | 69.874 | met on the schematic |
| output offset at X = 0 with Y quiet, after the two-step trim (difference code at X = 0, common code at +FS), over the 20 mismatch runs | at most 6 | 2.478 | mV | fast sample 8 | 0.093115 | 2.478 | met on the schematic |
| output offset at -FS X with Y quiet, after the two-step trim, over the 20 mismatch runs | at most 6 | 2.5986 | mV | slow sample 7 | 0.020966 | 2.5986 | met on the schematic |
| peak output step at cal exit against the trimmed output, X at +FS and Y quiet; a tenth of the 200 mV full-scale output | at most 20 | 3.7575 | mV | fast | 1.5678 | 3.7575 | met on the schematic |
| peak output step at cal exit against the trimmed output at ff, bcs, -40 C, 3.6 V | at most 20 | 3.2584 | mV | fast temp=-40 | 1.5678 | 3.2584 | met on the schematic |
| from the fall of cal until the output stays within 1 mV of its trimmed value; done rises one 20 ns clock period after cal falls, so the output is settled when done rises | at most 20 | 6.458 | ns | fast | 3.975 | 6.458 | met on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| trim_time | 725.3 | 725.3 | ns | schematic | slow 725.3, fast 725.3 |
| offset | 0.2467 | 0.3722 | mV | schematic | slow 0.3722, fast 0.2467 |
| offset_mismatch | 0.04804 | 2.902 | mV | schematic | slow sample 1 1.144, slow sample 2 0.612, slow sample 3 0.4909, slow sample 4 1.464, slow sample 5 0.2834, slow sample 6 1.458, slow sample 7 0.994, slow sample 8 1.758, slow sample 9 1.062, slow sample 10 1.434, slow sample 11 0.2733, slow sample 12 1.783, slow sample 13 0.1537, slow sample 14 0.04804, slow sample 15 0.6594, slow sample 16 0.05441, slow sample 17 2.285, slow sample 18 0.4528, slow sample 19 1.217, slow sample 20 0.8886, fast sample 1 2.282, fast sample 2 0.3981, fast sample 3 0.2541, fast sample 4 0.9584, fast sample 5 0.3784, fast sample 6 1.134, fast sample 7 1.188, fast sample 8 2.902, fast sample 9 0.7367, fast sample 10 1.387, fast sample 11 0.204, fast sample 12 1.449, fast sample 13 0.3582, fast sample 14 0.2417, fast sample 15 0.8548, fast sample 16 0.5073, fast sample 17 2.42, fast sample 18 0.5203, fast sample 19 0.846, fast sample 20 1.662 |
| offset_before_trim | 0.5252 | 34.93 | mV | schematic | slow sample 1 0.5252, slow sample 2 6.276, slow sample 3 27.92, slow sample 4 11.5, slow sample 5 6.607, slow sample 6 6.349, slow sample 7 7.312, slow sample 8 10.4, slow sample 9 17.9, slow sample 10 1.625, slow sample 11 0.7378, slow sample 12 16.75, slow sample 13 1.945, slow sample 14 34.93, slow sample 15 3.746, slow sample 16 15.96, slow sample 17 25.24, slow sample 18 23.73, slow sample 19 8.262, slow sample 20 7.503, fast sample 1 0.9411, fast sample 2 4.639, fast sample 3 24.24, fast sample 4 9.863, fast sample 5 7.244, fast sample 6 6.163, fast sample 7 7.501, fast sample 8 8.265, fast sample 9 17.15, fast sample 10 1.102, fast sample 11 1.049, fast sample 12 15.32, fast sample 13 3.683, fast sample 14 31.17, fast sample 15 3.124, fast sample 16 12.55, fast sample 17 22.66, fast sample 18 18.85, fast sample 19 7.277, fast sample 20 7.405 |
| feedthrough | 61.37 | 65.31 | dB | schematic | slow 61.37, fast 65.31 |
| feedthrough_mismatch | 39.84 | 69.87 | dB | schematic | slow sample 1 58.84, slow sample 2 45.87, slow sample 3 47.75, slow sample 4 40.38, slow sample 5 48.96, slow sample 6 69.87, slow sample 7 57.16, slow sample 8 63.16, slow sample 9 41.62, slow sample 10 39.85, slow sample 11 48.17, slow sample 12 56.09, slow sample 13 56.8, slow sample 14 63.1, slow sample 15 47.71, slow sample 16 51.94, slow sample 17 41.13, slow sample 18 46.71, slow sample 19 43.1, slow sample 20 51.75, fast sample 1 47.79, fast sample 2 43.79, fast sample 3 47.18, fast sample 4 41.62, fast sample 5 45.28, fast sample 6 50.04, fast sample 7 47.13, fast sample 8 50.06, fast sample 9 39.84, fast sample 10 40.33, fast sample 11 49.87, fast sample 12 51.06, fast sample 13 49.88, fast sample 14 47.71, fast sample 15 45.84, fast sample 16 56.08, fast sample 17 42.08, fast sample 18 45.25, fast sample 19 53.37, fast sample 20 54.17 |
| offset_zero_x | 0.09312 | 2.478 | mV | schematic | slow sample 1 1.704, slow sample 2 1.096, slow sample 3 0.1001, slow sample 4 0.3669, slow sample 5 0.7271, slow sample 6 1.288, slow sample 7 1.591, slow sample 8 2.034, slow sample 9 0.7264, slow sample 10 1.474, slow sample 11 0.2305, slow sample 12 1.337, slow sample 13 0.5222, slow sample 14 0.09312, slow sample 15 0.6142, slow sample 16 0.104, slow sample 17 1.993, slow sample 18 0.5487, slow sample 19 1.157, slow sample 20 0.9763, fast sample 1 2.285, fast sample 2 0.5427, fast sample 3 0.3324, fast sample 4 1.258, fast sample 5 0.1503, fast sample 6 1.113, fast sample 7 1.218, fast sample 8 2.478, fast sample 9 0.4524, fast sample 10 1.378, fast sample 11 0.1394, fast sample 12 1.32, fast sample 13 0.1309, fast sample 14 0.2262, fast sample 15 0.7308, fast sample 16 0.2044, fast sample 17 2.018, fast sample 18 0.6383, fast sample 19 0.4196, fast sample 20 1.31 |
| offset_negative_x | 0.02097 | 2.599 | mV | schematic | slow sample 1 1.37, slow sample 2 1.074, slow sample 3 1.131, slow sample 4 0.8921, slow sample 5 1.233, slow sample 6 0.9899, slow sample 7 2.599, slow sample 8 1.805, slow sample 9 0.5085, slow sample 10 1.527, slow sample 11 0.3818, slow sample 12 0.8766, slow sample 13 1.299, slow sample 14 0.2424, slow sample 15 1.028, slow sample 16 0.1784, slow sample 17 0.8656, slow sample 18 1.241, slow sample 19 1.263, slow sample 20 1.446, fast sample 1 1.96, fast sample 2 0.4961, fast sample 3 0.2457, fast sample 4 1.471, fast sample 5 0.1394, fast sample 6 1.027, fast sample 7 1.386, fast sample 8 1.833, fast sample 9 0.2312, fast sample 10 1.395, fast sample 11 0.02097, fast sample 12 1.174, fast sample 13 0.5458, fast sample 14 0.6768, fast sample 15 0.7485, fast sample 16 0.1124, fast sample 17 1.285, fast sample 18 0.8927, fast sample 19 0.06239, fast sample 20 1.079 |
| cal_exit_step | 1.568 | 3.757 | mV | schematic | slow 1.568, fast 3.757 |
| cal_exit_step_fast_cold | 1.568 | 3.258 | mV | schematic | slow temp=-40 1.568, fast temp=-40 3.258 |
| cal_exit_settling | 3.975 | 6.458 | ns | schematic | slow 3.975, fast 6.458 |

The signoff sim run ended with exit status 0.
