# THD after the trim over 20 mismatch samples at tt

Written by benches/extra_report.py from the run `make mismatch` of 2026-12-23. Rows that are not met are printed as such.
Simulated from the extracted layout: core. From the schematic: bias, cal_switch, comparator, level_down, level_up, load, trim_dac, xconv. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 MHz, 400 mVppd on Y, X at full scale, 100 fF on each output | at most -40 | -49.45 | dBc | tt | -49.45 | -49.45 | met on the schematic |
| THD at 100 MHz after the trim with the logic acting, over the 20 fixed-seed mismatch runs | at most -40 | -45.495 | dBc | tt sample 5 | -49.725 | -45.495 | met on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| thd | -49.45 | -49.45 | dBc | schematic | tt -49.45 |
| thd_mismatch | -49.73 | -45.49 | dBc | schematic | tt sample 1 -49.73, tt sample 2 -49.24, tt sample 3 -49.1, tt sample 4 -49.68, tt sample 5 -45.49, tt sample 6 -49.05, tt sample 7 -48.23, tt sample 8 -49.64, tt sample 9 -48.8, tt sample 10 -47.75, tt sample 11 -48.24, tt sample 12 -49.28, tt sample 13 -47.88, tt sample 14 -47.66, tt sample 15 -49.1, tt sample 16 -48.98, tt sample 17 -45.5, tt sample 18 -49.2, tt sample 19 -48.09, tt sample 20 -47.75 |

The signoff sim run ended with exit status 0.
