# THD at FS/2 X after the trim over 20 mismatch samples at tt

Written by benches/extra_report.py from the run `make thd-half-x` of 2026-12-24. Rows that are not met are printed as such.
Simulated from the extracted layout: cal_switch, core, load, xconv. From the schematic: bias, comparator, level_down, level_up, trim_dac. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 MHz, 400 mVppd on Y, X at full scale, 100 fF on each output | at most -40 | -49.109 | dBc | tt | -49.109 | -49.109 | met on the schematic |
| THD at 100 MHz with X stepped to FS/2 after the trim at +FS, over the 20 fixed-seed mismatch runs; the lowest gain that the datasheet guarantees | at most -40 | -44.337 | dBc | tt x_after=0.1 sample 18 | -50.1 | -44.337 | met on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| thd | -49.11 | -49.11 | dBc | schematic | tt -49.11 |
| thd_half_x | -50.1 | -44.34 | dBc | schematic | tt x_after=0.1 sample 1 -47.52, tt x_after=0.1 sample 2 -47.34, tt x_after=0.1 sample 3 -48.3, tt x_after=0.1 sample 4 -48.01, tt x_after=0.1 sample 5 -45.12, tt x_after=0.1 sample 6 -46.12, tt x_after=0.1 sample 7 -50.1, tt x_after=0.1 sample 8 -46.28, tt x_after=0.1 sample 9 -47.01, tt x_after=0.1 sample 10 -45.91, tt x_after=0.1 sample 11 -48.63, tt x_after=0.1 sample 12 -49.03, tt x_after=0.1 sample 13 -46.16, tt x_after=0.1 sample 14 -48.22, tt x_after=0.1 sample 15 -48.35, tt x_after=0.1 sample 16 -48.29, tt x_after=0.1 sample 17 -46.37, tt x_after=0.1 sample 18 -44.34, tt x_after=0.1 sample 19 -49.09, tt x_after=0.1 sample 20 -48.62 |

The signoff sim run ended with exit status 0.
