<!-- Test case for tests/test_records.py: a write-up in the form of benches/extra_report.py with known values (worst -35.25 dBc in sample 17, two samples above -40 dBc). -->
# THD at FS/2 X after the +FS trim over 20 mismatch samples at tt

Written by benches/extra_report.py from the run `make thd-half-x` of 2026-01-02. Rows that are not met are printed as such.
Simulated from the extracted layout: cal_switch, core, load, xconv. From the schematic: bias, comparator, level_down, level_up, trim_dac. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 100 MHz, 400 mVppd on Y, X at full scale, 100 fF on each output | at most -40 | -49.948 | dBc | tt x_after=0.1 | -49.948 | -49.948 | met on the schematic |
| THD at 100 MHz after the trim with the logic acting, over the 20 fixed-seed mismatch runs | at most -40 | -35.25 | dBc | tt x_after=0.1 sample 17 | -48.4 | -35.25 | not met on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| thd | -49.95 | -49.95 | dBc | schematic | tt x_after=0.1 -49.95 |
| thd_mismatch | -48.4 | -35.25 | dBc | schematic | tt x_after=0.1 sample 1 -48.4, tt x_after=0.1 sample 2 -48.3, tt x_after=0.1 sample 3 -48.2, tt x_after=0.1 sample 4 -39.51, tt x_after=0.1 sample 5 -48, tt x_after=0.1 sample 6 -47.9, tt x_after=0.1 sample 7 -47.8, tt x_after=0.1 sample 8 -47.7, tt x_after=0.1 sample 9 -47.6, tt x_after=0.1 sample 10 -47.5, tt x_after=0.1 sample 11 -47.4, tt x_after=0.1 sample 12 -47.3, tt x_after=0.1 sample 13 -47.2, tt x_after=0.1 sample 14 -47.1, tt x_after=0.1 sample 15 -47, tt x_after=0.1 sample 16 -46.9, tt x_after=0.1 sample 17 -35.25, tt x_after=0.1 sample 18 -46.7, tt x_after=0.1 sample 19 -46.6, tt x_after=0.1 sample 20 -46.5 |

The signoff sim run ended with exit status 1.
