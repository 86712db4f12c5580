# THD at FS/4 X after the trim over 20 mismatch samples at tt

Written by benches/extra_report.py from the run `make thd-quarter-x` of 2026-12-24. Rows that are not met are printed as such.
Simulated from the extracted layout: cal_switch, core, load, xconv. From the schematic: bias, comparator, level_down, level_up, trim_dac. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 MHz, 400 mVppd on Y, X at full scale, 100 fF on each output | at most -40 | -49.109 | dBc | tt | -49.109 | -49.109 | met on the schematic |
| THD at 100 MHz with X stepped to FS/4 after the trim, over the 20 fixed-seed mismatch runs; below the guaranteed gain range, printed | at most -40 | -39.423 | dBc | tt x_after=0.05 sample 18 | -48.297 | -39.423 | missed on the schematic (stretch) |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| thd | -49.11 | -49.11 | dBc | schematic | tt -49.11 |
| thd_quarter_x | -48.3 | -39.42 | dBc | schematic | tt x_after=0.05 sample 1 -43.7, tt x_after=0.05 sample 2 -44.62, tt x_after=0.05 sample 3 -45.26, tt x_after=0.05 sample 4 -44.57, tt x_after=0.05 sample 5 -40.47, tt x_after=0.05 sample 6 -42.55, tt x_after=0.05 sample 7 -47.07, tt x_after=0.05 sample 8 -41.16, tt x_after=0.05 sample 9 -42.67, tt x_after=0.05 sample 10 -41.49, tt x_after=0.05 sample 11 -46.22, tt x_after=0.05 sample 12 -47.96, tt x_after=0.05 sample 13 -43.06, tt x_after=0.05 sample 14 -46.29, tt x_after=0.05 sample 15 -44.8, tt x_after=0.05 sample 16 -46.71, tt x_after=0.05 sample 17 -42.31, tt x_after=0.05 sample 18 -39.42, tt x_after=0.05 sample 19 -45.35, tt x_after=0.05 sample 20 -48.3 |

The signoff sim run ended with exit status 0.
