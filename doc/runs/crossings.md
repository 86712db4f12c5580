# Crossings outside CI

Written by benches/extra_report.py from the run `make crossings` of 2026-12-23. Rows that are not met are printed as such.
Simulated from the extracted layout: core. From the schematic: bias, cal_switch, comparator, level_down, level_up, load, trim_dac, xconv. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth from Y to the output at full-scale X, 100 fF on each output | at least 2 | 3.2747 | GHz | slow_hot_low | 3.2747 | 6.2267 | met on the schematic |
| stability of the output followers into 100 fF and the comparator: peaking of the Y response | at most 1 | 0.24697 | dB | slow_cold_low | 0.083302 | 0.24697 | met on the schematic |
| power from the 3.3 V supply, comparator and bias included | at most 30 | 25.021 | mW | fast_cold_high | 20.247 | 25.021 | met on the schematic |
| from reset release to trim done, X at +FS and Y quiet, 50 MHz clock | at most 1000 | 385.31 | ns | res_bcs | 385.26 | 385.31 | met on the schematic |
| magnitude of the output offset after trim at +FS X, where the trim runs, with the logic acting | at most 6 | 0.47844 | mV | slow_hot_low | 0.31412 | 0.47844 | met on the schematic |
| Y feedthrough at Vx = 0 after trim, below full-scale gain, at 100 MHz | at least 34 | 85.04 | dB | fast_hot_low | 85.04 | 87.247 | met on the schematic |
| smaller of the output shifts at the lowest and highest trim codes, full-scale X, Y shorted | at least 30 | 48.941 | mV | res_bcs | 48.941 | 68.483 | met on the schematic |
| peak output step at cal exit against the trimmed output, X at +FS and Y quiet; a tenth of the 200 mV full-scale output | at most 20 | 19.462 | mV | fast_cold_high | 3.6647 | 19.462 | met on the schematic |
| from the fall of cal until the output stays within 1 mV of its trimmed value; done rises one 20 ns clock period after cal falls, so the output is settled when done rises | at most 20 | 7.615 | ns | slow_hot_low | 4.233 | 7.615 | met on the schematic |
| resistance of a cal series gate in the signal path, from the DC drop of the Y base current; about 150 ohm at slow keeps the gate's pole with the Y base well above the bandwidth | at most 200 | 196.56 | ohm | slow_hot_low | 87.717 | 196.56 | met on the schematic |
| power from the 3.3 V supply during the trim search, cal high and the comparator strobed, comparator and bias included | at most 30 | 25.622 | mW | fast_cold_high | 20.547 | 25.622 | met on the schematic |
| trim range at every corner, 3.5 sigma of the 11.8 mV rms pre-trim offset that the first build gave over the 20 mismatch runs | at least 42 | 48.941 | mV | res_bcs | 48.941 | 68.483 | met on the schematic |
| largest output left by the search's half step, at the mean step and at the MSB carry, full-scale X | at most 0.6 | 0.54681 | mV | res_wcs | 0.38971 | 0.54681 | met on the schematic |
| wrong decisions in 40 strobes on +-0.3 mV alternating at every strobe, at the follower common mode; a latch that holds its last state fails | at most 0 | 0 |  | slow_cold_low | 0 | 0 | met on the schematic |
| slowest edge of a level shifter into the trim DAC's MSB pair, a quarter of the 20 ns clock period; slow, -40 C, 3.6 V and 1.08 V is its weakest point | at most 5 | 3.6335 | ns | slow_hot_low vdd=3.0 | 1.5111 | 3.6335 | met on the schematic |
| output swing of the same shifter | at least 2.9 | 3 | V | fast_hot_low vdd=3.0 | 3 | 3.6 | met on the schematic |
| slowest edge of the same shifter with slow devices at 95 C | at most 5 | 3.6335 | ns | slow_cold_low temp=95 vdd=3.0 | 2.1691 | 3.6335 | met on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| bandwidth | 3.275 | 6.227 | GHz | schematic | slow_cold_low 5.059, fast_hot_low 4.023, fast_cold_high 6.227, slow_hot_low 3.275, res_bcs 4.342, res_wcs 4.736 |
| peaking | 0.0833 | 0.247 | dB | schematic | slow_cold_low 0.247, fast_hot_low 0.1388, fast_cold_high 0.2235, slow_hot_low 0.0833, res_bcs 0.1699, res_wcs 0.1162 |
| power | 20.25 | 25.02 | mW | schematic | slow_cold_low 20.25, fast_hot_low 20.54, fast_cold_high 25.02, slow_hot_low 20.38, res_bcs 22.68, res_wcs 22.67 |
| trim_time | 385.3 | 385.3 | ns | schematic | slow_cold_low 385.3, fast_hot_low 385.3, fast_cold_high 385.3, slow_hot_low 385.3, res_bcs 385.3, res_wcs 385.3 |
| offset | 0.3141 | 0.4784 | mV | schematic | slow_cold_low 0.4122, fast_hot_low 0.3448, fast_cold_high 0.3141, slow_hot_low 0.4784, res_bcs 0.318, res_wcs 0.4701 |
| feedthrough | 85.04 | 87.25 | dB | schematic | slow_cold_low 85.31, fast_hot_low 85.04, fast_cold_high 87.25, slow_hot_low 86.33, res_bcs 86.97, res_wcs 85.58 |
| trim_range | 48.94 | 68.48 | mV | schematic | slow_cold_low 63.23, fast_hot_low 50.97, fast_cold_high 50.19, slow_hot_low 67.89, res_bcs 48.94, res_wcs 68.48 |
| cal_exit_step | 3.665 | 19.46 | mV | schematic | slow_cold_low 4.813, fast_hot_low 5.132, fast_cold_high 19.46, slow_hot_low 3.665, res_bcs 5.528, res_wcs 5.013 |
| cal_exit_settling | 4.233 | 7.615 | ns | schematic | slow_cold_low 5.217, fast_hot_low 6.606, fast_cold_high 4.233, slow_hot_low 7.615, res_bcs 5.862, res_wcs 5.672 |
| cal_switch_resistance | 87.72 | 196.6 | ohm | schematic | slow_cold_low 144.1, fast_hot_low 123.7, fast_cold_high 87.72, slow_hot_low 196.6, res_bcs 132.5, res_wcs 132.5 |
| power_trim | 20.55 | 25.62 | mW | schematic | slow_cold_low 20.55, fast_hot_low 20.94, fast_cold_high 25.62, slow_hot_low 20.73, res_bcs 23.14, res_wcs 23.12 |
| trim_range_margin | 48.94 | 68.48 | mV | schematic | slow_cold_low 63.23, fast_hot_low 50.97, fast_cold_high 50.19, slow_hot_low 67.89, res_bcs 48.94, res_wcs 68.48 |
| trim_residual | 0.3897 | 0.5468 | mV | schematic | slow_cold_low 0.5042, fast_hot_low 0.4061, fast_cold_high 0.4, slow_hot_low 0.5419, res_bcs 0.3897, res_wcs 0.5468 |
| comparator_alternating | 0 | 0 |  | schematic | slow_cold_low 0, fast_hot_low 0, fast_cold_high 0, slow_hot_low 0, res_bcs 0, res_wcs 0 |
| level_up_delay | 1.511 | 3.634 | ns | schematic | slow_cold_low vdd=3.0 2.539, slow_cold_low vdd=3.6 2.035, fast_hot_low vdd=3.0 2.794, fast_hot_low vdd=3.6 2.169, fast_cold_high vdd=3.0 1.933, fast_cold_high vdd=3.6 1.511, slow_hot_low vdd=3.0 3.634, slow_hot_low vdd=3.6 2.87, res_bcs vdd=3.0 2.661, res_bcs vdd=3.6 2.074, res_wcs vdd=3.0 2.661, res_wcs vdd=3.6 2.074 |
| level_up_swing | 3 | 3.6 | V | schematic | slow_cold_low vdd=3.0 3, slow_cold_low vdd=3.6 3.6, fast_hot_low vdd=3.0 3, fast_hot_low vdd=3.6 3.6, fast_cold_high vdd=3.0 3, fast_cold_high vdd=3.6 3.6, slow_hot_low vdd=3.0 3, slow_hot_low vdd=3.6 3.6, res_bcs vdd=3.0 3, res_bcs vdd=3.6 3.6, res_wcs vdd=3.0 3, res_wcs vdd=3.6 3.6 |
| level_up_delay_slow_hot | 2.169 | 3.634 | ns | schematic | slow_cold_low temp=95 vdd=3.0 3.634, slow_cold_low temp=95 vdd=3.6 2.87, fast_hot_low temp=95 vdd=3.0 2.794, fast_hot_low temp=95 vdd=3.6 2.169, fast_cold_high temp=95 vdd=3.0 2.794, fast_cold_high temp=95 vdd=3.6 2.169, slow_hot_low temp=95 vdd=3.0 3.634, slow_hot_low temp=95 vdd=3.6 2.87, res_bcs temp=95 vdd=3.0 3.159, res_bcs temp=95 vdd=3.6 2.456, res_wcs temp=95 vdd=3.0 3.159, res_wcs temp=95 vdd=3.6 2.456 |

The signoff sim run ended with exit status 0.
