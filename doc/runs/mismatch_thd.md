# THD after the trim over 20 mismatch samples at tt

Written by benches/extra_report.py from the run `make mismatch` of 2026-12-23. Rows that are not met are printed as such.
Simulated from the extracted layout: core. From the schematic: bias, cal_switch, comparator, level_down, level_up, load, trim_dac, xconv. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 MHz, 400 mVppd on Y, X at full scale, 100 fF on each output | at most -40 | -49.441 | dBc | tt | -49.441 | -49.441 | met on the schematic |
| THD at 100 MHz after the trim with the logic acting, over the 20 fixed-seed mismatch runs | at most -40 | -46.48 | dBc | tt sample 11 | -50.274 | -46.48 | met on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| thd | -49.44 | -49.44 | dBc | schematic | tt -49.44 |
| thd_mismatch | -50.27 | -46.48 | dBc | schematic | tt sample 1 -48.34, tt sample 2 -46.66, tt sample 3 -49.1, tt sample 4 -47.38, tt sample 5 -49.86, tt sample 6 -49.03, tt sample 7 -49.26, tt sample 8 -50.27, tt sample 9 -48.08, tt sample 10 -48.87, tt sample 11 -46.48, tt sample 12 -49.37, tt sample 13 -48.41, tt sample 14 -49.47, tt sample 15 -48.92, tt sample 16 -49.42, tt sample 17 -48.6, tt sample 18 -47.72, tt sample 19 -48.13, tt sample 20 -48.98 |

The signoff sim run ended with exit status 0.
