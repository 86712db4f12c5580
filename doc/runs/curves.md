# Datasheet curves at tt, slow and fast

Written by benches/extra_report.py from the run `make curves` of 2026-12-23. Rows that are not met are printed as such.
Simulated from the extracted layout: core. From the schematic: bias, cal_switch, comparator, level_down, level_up, load, trim_dac, xconv. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain from Y at +FS X from +-20 mV on Y, held to the function rows' 10% of full-scale output as a gain error | at least 0.9, at most 1.1 | 1.0366 | V/V | tt | 1.0366 | 1.0366 | met on the schematic (stretch) |
| DC gain from Y at -FS X, from +-20 mV on Y | at least -1.1, at most -0.9 | -1.0366 | V/V | tt | -1.0366 | -1.0366 | met on the schematic (stretch) |
| largest departure of the DC gain from vx / 200 mV over 21 X points from -FS to +FS, in percent of unity gain | at most 10 | 4.219 | % | tt | 4.219 | 4.219 | met on the schematic (stretch) |
| -3 dB bandwidth of the plotted Y response at +FS X, 100 fF on each output | at least 2 | 3.9932 | GHz | fast | 3.9932 | 5.0554 | met on the schematic |
| peaking of the plotted Y response | at most 1 | 0.24522 | dB | slow | 0.13722 | 0.24522 | met on the schematic |
| THD at 100 MHz with 50 mVppd on Y, X at +FS and the code at 64, against the limit that the specification sets at 400 mVppd | at most -40 | -84.307 | dBc | tt | -84.307 | -84.307 | met on the schematic (stretch) |
| THD at 100 MHz with 100 mVppd on Y, X at +FS and the code at 64, against the limit that the specification sets at 400 mVppd | at most -40 | -74.007 | dBc | tt | -74.007 | -74.007 | met on the schematic (stretch) |
| THD at 100 MHz with 200 mVppd on Y, X at +FS and the code at 64, against the limit that the specification sets at 400 mVppd | at most -40 | -62.395 | dBc | tt | -62.395 | -62.395 | met on the schematic (stretch) |
| THD at 100 MHz with 300 mVppd on Y, X at +FS and the code at 64, against the limit that the specification sets at 400 mVppd | at most -40 | -55.093 | dBc | tt | -55.093 | -55.093 | met on the schematic (stretch) |
| THD at 100 MHz with 400 mVppd on Y, X at +FS and the code at 64 | at most -40 | -49.573 | dBc | tt | -49.573 | -49.573 | met on the schematic |
| THD at 100 MHz with 600 mVppd on Y, X at +FS and the code at 64, against the limit that the specification sets at 400 mVppd | at most -40 | -40.809 | dBc | tt | -40.809 | -40.809 | met on the schematic (stretch) |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| curve_gain_plus_fs | 1.037 | 1.037 | V/V | schematic | tt 1.037 |
| curve_gain_minus_fs | -1.037 | -1.037 | V/V | schematic | tt -1.037 |
| curve_gain_law | 4.219 | 4.219 | % | schematic | tt 4.219 |
| curve_bandwidth | 3.993 | 5.055 | GHz | schematic | tt 4.541, slow 5.055, fast 3.993 |
| curve_peaking | 0.1372 | 0.2452 | dB | schematic | tt 0.1418, slow 0.2452, fast 0.1372 |
| curve_thd_50mv | -84.31 | -84.31 | dBc | schematic | tt -84.31 |
| curve_thd_100mv | -74.01 | -74.01 | dBc | schematic | tt -74.01 |
| curve_thd_200mv | -62.4 | -62.4 | dBc | schematic | tt -62.4 |
| curve_thd_300mv | -55.09 | -55.09 | dBc | schematic | tt -55.09 |
| curve_thd_400mv | -49.57 | -49.57 | dBc | schematic | tt -49.57 |
| curve_thd_600mv | -40.81 | -40.81 | dBc | schematic | tt -40.81 |

The signoff sim run ended with exit status 0.
