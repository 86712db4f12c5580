# THD at FS/2 X after the +FS trim over 20 mismatch samples at tt

Written by benches/extra_report.py from the run `make thd-half-x` of 2026-12-24. Rows that are not met are printed as such.
Simulated from the extracted layout: cal_switch, core, load, xconv. From the schematic: bias, comparator, level_down, level_up, trim_dac. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 MHz, 400 mVppd on Y, X at full scale, 100 fF on each output | at most -40 | -49.948 | dBc | tt x_after=0.1 | -49.948 | -49.948 | met on the schematic |
| THD at 100 MHz after the trim with the logic acting, over the 20 fixed-seed mismatch runs | at most -40 | -39.853 | dBc | tt x_after=0.1 sample 12 | -50.247 | -39.853 | missed on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| thd | -49.95 | -49.95 | dBc | schematic | tt x_after=0.1 -49.95 |
| thd_mismatch | -50.25 | -39.85 | dBc | schematic | tt x_after=0.1 sample 1 -49.2, tt x_after=0.1 sample 2 -44.48, tt x_after=0.1 sample 3 -41.14, tt x_after=0.1 sample 4 -50.16, tt x_after=0.1 sample 5 -48.28, tt x_after=0.1 sample 6 -50.25, tt x_after=0.1 sample 7 -49.34, tt x_after=0.1 sample 8 -47.09, tt x_after=0.1 sample 9 -39.91, tt x_after=0.1 sample 10 -49.34, tt x_after=0.1 sample 11 -45.66, tt x_after=0.1 sample 12 -39.85, tt x_after=0.1 sample 13 -47.32, tt x_after=0.1 sample 14 -39.91, tt x_after=0.1 sample 15 -43.61, tt x_after=0.1 sample 16 -46.58, tt x_after=0.1 sample 17 -48.17, tt x_after=0.1 sample 18 -41.12, tt x_after=0.1 sample 19 -40.05, tt x_after=0.1 sample 20 -44.02 |

The signoff sim run ended with exit status 1.
