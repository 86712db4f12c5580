# THD after the trim over 20 mismatch samples at tt

Written by benches/extra_report.py from the run `make mismatch` of 2026-12-24. Rows that are not met are printed as such.
Simulated from the extracted layout: cal_switch, core, load, xconv. From the schematic: bias, comparator, level_down, level_up, trim_dac. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 MHz, 400 mVppd on Y, X at full scale, 100 fF on each output | at most -40 | -49.632 | dBc | tt | -49.632 | -49.632 | met on the schematic |
| THD at 100 MHz after the trim with the logic acting, over the 20 fixed-seed mismatch runs | at most -40 | -45.133 | dBc | tt sample 9 | -49.871 | -45.133 | met on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| thd | -49.63 | -49.63 | dBc | schematic | tt -49.63 |
| thd_mismatch | -49.87 | -45.13 | dBc | schematic | tt sample 1 -48.78, tt sample 2 -49.15, tt sample 3 -49.55, tt sample 4 -49.87, tt sample 5 -47.65, tt sample 6 -48.77, tt sample 7 -49.68, tt sample 8 -49.78, tt sample 9 -45.13, tt sample 10 -49.64, tt sample 11 -49.5, tt sample 12 -47.58, tt sample 13 -48.14, tt sample 14 -47.18, tt sample 15 -49.5, tt sample 16 -49.23, tt sample 17 -49.19, tt sample 18 -46.98, tt sample 19 -48.17, tt sample 20 -48.05 |

The signoff sim run ended with exit status 0.
