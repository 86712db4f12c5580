# Crossings outside CI

Written by benches/extra_report.py from the run `make crossings` of 2026-12-23. Rows that are not met are printed as such.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth from Y to the output at full-scale X, 100 fF on each output | at least 2 | 3.2671 | GHz | slow_hot_low | 3.2671 | 6.2205 | met on the schematic |
| stability of the output followers into 100 fF and the comparator: peaking of the Y response | at most 1 | 0.25125 | dB | slow_cold_low | 0.083257 | 0.25125 | met on the schematic |
| power from the 3.3 V supply, comparator and bias included | at most 30 | 25.021 | mW | fast_cold_high | 20.247 | 25.021 | met on the schematic |
| from reset release to trim done, X at +FS and Y quiet, 50 MHz clock | at most 1000 | 385.3 | ns | fast_hot_low | 385.27 | 385.3 | met on the schematic |
| magnitude of the output offset after trim at +FS X, where the trim runs, with the logic acting | at most 6 | 0.39757 | mV | slow_hot_low | 0.25397 | 0.39757 | met on the schematic |
| Y feedthrough at Vx = 0 after trim, below full-scale gain, at 100 MHz | at least 34 | 85.033 | dB | fast_hot_low | 85.033 | 87.244 | met on the schematic |
| smaller of the output shifts at the lowest and highest trim codes, full-scale X, Y shorted | at least 30 | 41.824 | mV | res_bcs | 41.824 | 58.388 | met on the schematic |
| peak output step at cal exit against the trimmed output, X at +FS and Y quiet; a tenth of the 200 mV full-scale output | at most 20 | 18.231 | mV | fast_cold_high | 3.5605 | 18.231 | met on the schematic |
| from the fall of cal until the output stays within 1 mV of its trimmed value; done rises one 20 ns clock period after cal falls, so the output is settled when done rises | at most 20 | 9.681 | ns | slow_hot_low | 5.179 | 9.681 | met on the schematic |
| resistance of a cal series gate in the signal path, from the DC drop of the Y base current; about 150 ohm at slow keeps the gate's pole with the Y base well above the bandwidth | at most 200 | 196.56 | ohm | slow_hot_low | 87.717 | 196.56 | met on the schematic |
| power from the 3.3 V supply during the trim search, cal high and the comparator strobed, comparator and bias included | at most 30 | 25.668 | mW | fast_cold_high | 20.563 | 25.668 | met on the schematic |
| trim range at every corner, 3.5 sigma of the 11.8 mV rms pre-trim offset that the first build gave over the 20 mismatch runs | at least 42 | 41.824 | mV | res_bcs | 41.824 | 58.388 | missed on the schematic |
| largest output left by the search's half step, at the mean step and at the MSB carry, full-scale X | at most 0.6 | 0.46527 | mV | res_wcs | 0.33267 | 0.46527 | met on the schematic |
| slowest edge of a level shifter into the trim DAC's MSB pair, a quarter of the 20 ns clock period; slow, -40 C, 3.6 V and 1.08 V is its weakest point | at most 5 | 5.5089 | ns | slow_hot_low vdd=3.0 | 2.3001 | 5.5089 | missed on the schematic |
| output swing of the same shifter | at least 2.9 | 2.9998 | V | slow_hot_low vdd=3.0 | 2.9998 | 3.6 | met on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| bandwidth | 3.267 | 6.221 | GHz | schematic | slow_cold_low 5.05, fast_hot_low 4.018, fast_cold_high 6.221, slow_hot_low 3.267, res_bcs 4.336, res_wcs 4.726 |
| peaking | 0.08326 | 0.2513 | dB | schematic | slow_cold_low 0.2513, fast_hot_low 0.1388, fast_cold_high 0.2235, slow_hot_low 0.08326, res_bcs 0.1699, res_wcs 0.1162 |
| power | 20.25 | 25.02 | mW | schematic | slow_cold_low 20.25, fast_hot_low 20.54, fast_cold_high 25.02, slow_hot_low 20.38, res_bcs 22.68, res_wcs 22.67 |
| trim_time | 385.3 | 385.3 | ns | schematic | slow_cold_low 385.3, fast_hot_low 385.3, fast_cold_high 385.3, slow_hot_low 385.3, res_bcs 385.3, res_wcs 385.3 |
| offset | 0.254 | 0.3976 | mV | schematic | slow_cold_low 0.3368, fast_hot_low 0.2853, fast_cold_high 0.254, slow_hot_low 0.3976, res_bcs 0.2607, res_wcs 0.3881 |
| feedthrough | 85.03 | 87.24 | dB | schematic | slow_cold_low 85.31, fast_hot_low 85.03, fast_cold_high 87.24, slow_hot_low 86.32, res_bcs 86.96, res_wcs 85.58 |
| trim_range | 41.82 | 58.39 | mV | schematic | slow_cold_low 53.89, fast_hot_low 43.56, fast_cold_high 42.89, slow_hot_low 57.88, res_bcs 41.82, res_wcs 58.39 |
| cal_exit_step | 3.56 | 18.23 | mV | schematic | slow_cold_low 4.046, fast_hot_low 5.146, fast_cold_high 18.23, slow_hot_low 3.56, res_bcs 5.23, res_wcs 4.409 |
| cal_exit_settling | 5.179 | 9.681 | ns | schematic | slow_cold_low 6.639, fast_hot_low 8.236, fast_cold_high 5.179, slow_hot_low 9.681, res_bcs 7.187, res_wcs 6.986 |
| cal_switch_resistance | 87.72 | 196.6 | ohm | schematic | slow_cold_low 144.1, fast_hot_low 123.7, fast_cold_high 87.72, slow_hot_low 196.6, res_bcs 132.5, res_wcs 132.5 |
| power_trim | 20.56 | 25.67 | mW | schematic | slow_cold_low 20.56, fast_hot_low 20.98, fast_cold_high 25.67, slow_hot_low 20.75, res_bcs 23.17, res_wcs 23.15 |
| trim_range_margin | 41.82 | 58.39 | mV | schematic | slow_cold_low 53.89, fast_hot_low 43.56, fast_cold_high 42.89, slow_hot_low 57.88, res_bcs 41.82, res_wcs 58.39 |
| trim_residual | 0.3327 | 0.4653 | mV | schematic | slow_cold_low 0.4289, fast_hot_low 0.3467, fast_cold_high 0.3414, slow_hot_low 0.4611, res_bcs 0.3327, res_wcs 0.4653 |
| level_up_delay | 2.3 | 5.509 | ns | schematic | slow_cold_low vdd=3.0 3.851, slow_cold_low vdd=3.6 3.023, fast_hot_low vdd=3.0 4.261, fast_hot_low vdd=3.6 3.277, fast_cold_high vdd=3.0 2.997, fast_cold_high vdd=3.6 2.3, slow_hot_low vdd=3.0 5.509, slow_hot_low vdd=3.6 4.253, res_bcs vdd=3.0 4.095, res_bcs vdd=3.6 3.129, res_wcs vdd=3.0 4.095, res_wcs vdd=3.6 3.129 |
| level_up_swing | 3 | 3.6 | V | schematic | slow_cold_low vdd=3.0 3, slow_cold_low vdd=3.6 3.6, fast_hot_low vdd=3.0 3, fast_hot_low vdd=3.6 3.6, fast_cold_high vdd=3.0 3, fast_cold_high vdd=3.6 3.6, slow_hot_low vdd=3.0 3, slow_hot_low vdd=3.6 3.6, res_bcs vdd=3.0 3, res_bcs vdd=3.6 3.6, res_wcs vdd=3.0 3, res_wcs vdd=3.6 3.6 |

The signoff sim run ended with exit status 1.
