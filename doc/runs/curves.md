# Datasheet curves at tt, slow and fast

Written by benches/extra_report.py from the run `make curves` of 2026-12-24. Rows that are not met are printed as such.
Simulated from the extracted layout: cal_switch, core, load, xconv. From the schematic: bias, comparator, level_down, level_up, trim_dac. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain from Y at +FS X from +-20 mV on Y, held to the function rows' 10% of full-scale output as a gain error | at least 0.9, at most 1.1 | 0.98319 | V/V | tt | 0.98319 | 0.98319 | met on the schematic (stretch) |
| DC gain from Y at -FS X, from +-20 mV on Y | at least -1.1, at most -0.9 | -0.98319 | V/V | tt | -0.98319 | -0.98319 | met on the schematic (stretch) |
| largest departure of the DC gain from vx / 200 mV over 21 X points from -FS to +FS, in percent of unity gain | at most 10 | 1.6812 | % | tt | 1.6812 | 1.6812 | met on the schematic (stretch) |
| -3 dB bandwidth of the plotted Y response at +FS X, 100 fF on each output | at least 2 | 4.317 | GHz | fast | 4.317 | 5.0916 | met on the schematic |
| peaking of the plotted Y response | at most 1 | 0.14298 | dB | slow | 0.1052 | 0.14298 | met on the schematic |
| THD at 100 MHz with 50 mVppd on Y, X at +FS and the code at 64, against the limit that the specification sets at 400 mVppd | at most -40 | -83.756 | dBc | tt | -83.756 | -83.756 | met on the schematic (stretch) |
| THD at 100 MHz with 100 mVppd on Y, X at +FS and the code at 64, against the limit that the specification sets at 400 mVppd | at most -40 | -73.895 | dBc | tt | -73.895 | -73.895 | met on the schematic (stretch) |
| THD at 100 MHz with 200 mVppd on Y, X at +FS and the code at 64, against the limit that the specification sets at 400 mVppd | at most -40 | -62.403 | dBc | tt | -62.403 | -62.403 | met on the schematic (stretch) |
| THD at 100 MHz with 300 mVppd on Y, X at +FS and the code at 64, against the limit that the specification sets at 400 mVppd | at most -40 | -55.127 | dBc | tt | -55.127 | -55.127 | met on the schematic (stretch) |
| THD at 100 MHz with 400 mVppd on Y, X at +FS and the code at 64 | at most -40 | -49.615 | dBc | tt | -49.615 | -49.615 | met on the schematic |
| THD at 100 MHz with 600 mVppd on Y, X at +FS and the code at 64, against the limit that the specification sets at 400 mVppd | at most -40 | -40.85 | dBc | tt | -40.85 | -40.85 | met on the schematic (stretch) |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| curve_gain_plus_fs | 0.9832 | 0.9832 | V/V | schematic | tt 0.9832 |
| curve_gain_minus_fs | -0.9832 | -0.9832 | V/V | schematic | tt -0.9832 |
| curve_gain_law | 1.681 | 1.681 | % | schematic | tt 1.681 |
| curve_bandwidth | 4.317 | 5.092 | GHz | schematic | tt 4.751, slow 5.092, fast 4.317 |
| curve_peaking | 0.1052 | 0.143 | dB | schematic | tt 0.1052, slow 0.143, fast 0.109 |
| curve_thd_50mv | -83.76 | -83.76 | dBc | schematic | tt -83.76 |
| curve_thd_100mv | -73.89 | -73.89 | dBc | schematic | tt -73.89 |
| curve_thd_200mv | -62.4 | -62.4 | dBc | schematic | tt -62.4 |
| curve_thd_300mv | -55.13 | -55.13 | dBc | schematic | tt -55.13 |
| curve_thd_400mv | -49.62 | -49.62 | dBc | schematic | tt -49.62 |
| curve_thd_600mv | -40.85 | -40.85 | dBc | schematic | tt -40.85 |

The signoff sim run ended with exit status 0.
