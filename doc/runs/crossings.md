# Crossings outside CI

Written by benches/extra_report.py from the run `make crossings` of 2026-12-24. Rows that are not met are printed as such.
Simulated from the extracted layout: cal_switch, core, load, xconv. From the schematic: bias, comparator, level_down, level_up, trim_dac. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit with logic, power-up, trim and four-quadrant product | at most 10 | 10.37 | % | fast_cold_high | 1.1508 | 10.37 | missed on the schematic |
| whole circuit with logic, power-up, trim and four-quadrant product | at most 10 | 10.37 | % | fast_cold_high | 1.1508 | 10.37 | missed on the schematic |
| THD at 100 MHz, 400 mVppd on Y, X at full scale, 100 fF on each output | at most -40 | -46.873 | dBc | fast_hot_low | -52.312 | -46.873 | met on the schematic |
| -3 dB bandwidth from Y to the output at full-scale X, 100 fF on each output | at least 2 | 3.8611 | GHz | slow_hot_low | 3.8611 | 5.7887 | met on the schematic |
| stability of the output followers into 100 fF and the comparator: peaking of the Y response | at most 1 | 0.17777 | dB | fast_cold_high | 0.054939 | 0.17777 | met on the schematic |
| power from the 3.3 V supply, comparator and bias included | at most 30 | 25.023 | mW | fast_cold_high | 20.254 | 25.023 | met on the schematic |
| from reset release to trim done, X at +FS and Y quiet, 50 MHz clock | at most 1000 | 385.33 | ns | res_bcs | 385.26 | 385.33 | met on the schematic |
| magnitude of the output offset after trim at +FS X, where the trim runs, with the logic acting | at most 6 | 0.44447 | mV | res_wcs | 0.30718 | 0.44447 | met on the schematic |
| Y feedthrough at Vx = 0 after trim, below full-scale gain, at 100 MHz | at least 34 | 88.761 | dB | fast_hot_low | 88.761 | 101.76 | met on the schematic |
| smaller of the output shifts at the lowest and highest trim codes, full-scale X, Y shorted | at least 30 | 46.295 | mV | fast_hot_low | 46.295 | 64.767 | met on the schematic |
| whole circuit with logic at ss, wcs, 95 C, 3.0 V: power-up, trim and four-quadrant product against the 0 dB law | at most 10 | 9.5394 | % | slow_cold_low temp=95 | 1.8424 | 9.5394 | met on the schematic |
| whole circuit with logic at ff, bcs, -40 C, 3.6 V: power-up, trim and four-quadrant product against the 0 dB law | at most 10 | 11.699 | % | fast_hot_low temp=-40 | 1.1508 | 11.699 | missed on the schematic |
| peak output step at cal exit against the trimmed output, X at +FS and Y quiet; a tenth of the 200 mV full-scale output | at most 20 | 3.3664 | mV | fast_cold_high | 1.6527 | 3.3664 | met on the schematic |
| peak output step at cal exit against the trimmed output at ff, bcs, -40 C, 3.6 V | at most 20 | 3.3664 | mV | fast_cold_high temp=-40 | 1.6527 | 3.3664 | met on the schematic |
| from the fall of cal until the output stays within 1 mV of its trimmed value; done rises one 20 ns clock period after cal falls, so the output is settled when done rises | at most 20 | 7.275 | ns | slow_hot_low | 3.981 | 7.275 | met on the schematic |
| resistance of a cal series gate in the signal path, from the DC drop of the Y base current; about 150 ohm at slow keeps the gate's pole with the Y base well above the bandwidth | at most 200 | 151.44 | ohm | slow_hot_low | 71.579 | 151.44 | met on the schematic |
| resistance of a cal series gate at both edges of the Y common-mode window, vcc - 1.35 V to vcc - 1.25 V; the upper edge leaves the NMOS halves the least gate drive | at most 200 | 181.3 | ohm | slow_hot_low ydrop=1.25 | 61.755 | 181.3 | met on the schematic |
| resistance of a cal series gate at ss, wcs, 95 C, 3.0 V over the Y common-mode window | at most 200 | 181.3 | ohm | slow_cold_low temp=95 ydrop=1.25 | 84.005 | 181.3 | met on the schematic |
| -3 dB bandwidth from Y to the output at +FS X, 100 fF on each output, at ss, wcs, 95 C, 3.0 V over the Y common-mode window | at least 2 | 3.6328 | GHz | slow_cold_low temp=95 ydrop=1.25 | 3.6328 | 4.5357 | met on the schematic |
| DC gain from the Y source between -FS and +FS at +FS X, code 64, at -40 C; RL is rppd, so the gain follows the converters' re share | no limit | 0.9994 | V/V | slow_cold_low temp=-40 | 0.9994 | 1.1486 | measured on the schematic (stretch) |
| DC gain from the Y source between -FS and +FS at +FS X, code 64, at 95 C | no limit | 0.83766 | V/V | slow_cold_low temp=95 | 0.83766 | 0.9481 | measured on the schematic (stretch) |
| power from the 3.3 V supply during the trim search, cal high and the comparator strobed, comparator and bias included | at most 30 | 25.619 | mW | fast_cold_high | 20.552 | 25.619 | met on the schematic |
| trim range at every corner, 3.5 sigma of the 11.8 mV rms pre-trim offset that the first build gave over the 20 mismatch runs | at least 42 | 46.295 | mV | fast_hot_low | 46.295 | 64.767 | met on the schematic |
| largest output left by the search's half step, at the mean step and at the MSB carry, full-scale X | at most 0.6 | 0.51702 | mV | res_wcs | 0.36865 | 0.51702 | met on the schematic |
| wrong decisions in 40 strobes on +-0.3 mV alternating at every strobe, at the follower common mode; a latch that holds its last state fails | at most 0 | 0 |  | slow_cold_low | 0 | 0 | met on the schematic |
| slowest edge of a level shifter into the trim DAC's MSB pair, a quarter of the 20 ns clock period; slow, -40 C, 3.6 V and 1.08 V is its weakest point | at most 5 | 3.6335 | ns | slow_hot_low vdd=3.0 | 1.5111 | 3.6335 | met on the schematic |
| output swing of the same shifter | at least 2.9 | 3 | V | fast_hot_low vdd=3.0 | 3 | 3.6 | met on the schematic |
| slowest edge of the same shifter with slow devices at 95 C | at most 5 | 3.6335 | ns | slow_cold_low temp=95 vdd=3.0 | 2.1691 | 3.6335 | met on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| function_typical | 1.151 | 10.37 | % | schematic | slow_cold_low 1.151, fast_hot_low 1.842, fast_cold_high 10.37, slow_hot_low 9.539, res_bcs 3.025, res_wcs 4.187 |
| function | 1.151 | 10.37 | % | schematic | slow_cold_low 1.151, fast_hot_low 1.842, fast_cold_high 10.37, slow_hot_low 9.539, res_bcs 3.025, res_wcs 4.187 |
| thd | -52.31 | -46.87 | dBc | schematic | slow_cold_low -52.31, fast_hot_low -46.87, fast_cold_high -48, slow_hot_low -50.5, res_bcs -47.58, res_wcs -51.43 |
| bandwidth | 3.861 | 5.789 | GHz | schematic | slow_cold_low 5.092, fast_hot_low 4.429, fast_cold_high 5.789, slow_hot_low 3.861, res_bcs 4.469, res_wcs 5.003 |
| peaking | 0.05494 | 0.1778 | dB | schematic | slow_cold_low 0.143, fast_hot_low 0.1097, fast_cold_high 0.1778, slow_hot_low 0.05494, res_bcs 0.134, res_wcs 0.0959 |
| power | 20.25 | 25.02 | mW | schematic | slow_cold_low 20.25, fast_hot_low 20.55, fast_cold_high 25.02, slow_hot_low 20.4, res_bcs 22.69, res_wcs 22.68 |
| trim_time | 385.3 | 385.3 | ns | schematic | slow_cold_low 385.3, fast_hot_low 385.3, fast_cold_high 385.3, slow_hot_low 385.3, res_bcs 385.3, res_wcs 385.3 |
| offset | 0.3072 | 0.4445 | mV | schematic | slow_cold_low 0.4183, fast_hot_low 0.3129, fast_cold_high 0.3229, slow_hot_low 0.4249, res_bcs 0.3072, res_wcs 0.4445 |
| feedthrough | 88.76 | 101.8 | dB | schematic | slow_cold_low 90.54, fast_hot_low 88.76, fast_cold_high 101.8, slow_hot_low 95.89, res_bcs 97.19, res_wcs 96.56 |
| trim_range | 46.3 | 64.77 | mV | schematic | slow_cold_low 64.2, fast_hot_low 46.3, fast_cold_high 51.69, slow_hot_low 60.29, res_bcs 47.33, res_wcs 64.77 |
| function_slow_hot | 1.842 | 9.539 | % | schematic | slow_cold_low temp=95 9.539, fast_hot_low temp=95 1.842, fast_cold_high temp=95 2.511, slow_hot_low temp=95 9.539, res_bcs temp=95 3.221, res_wcs temp=95 8.983 |
| function_fast_cold | 1.151 | 11.7 | % | schematic | slow_cold_low temp=-40 1.151, fast_hot_low temp=-40 11.7, fast_cold_high temp=-40 10.37, slow_hot_low temp=-40 1.151, res_bcs temp=-40 9.642, res_wcs temp=-40 1.426 |
| cal_exit_step | 1.653 | 3.366 | mV | schematic | slow_cold_low 1.653, fast_hot_low 2.68, fast_cold_high 3.366, slow_hot_low 1.699, res_bcs 2.585, res_wcs 1.968 |
| cal_exit_step_fast_cold | 1.653 | 3.366 | mV | schematic | slow_cold_low temp=-40 1.653, fast_hot_low temp=-40 2.321, fast_cold_high temp=-40 3.366, slow_hot_low temp=-40 1.653, res_bcs temp=-40 2.32, res_wcs temp=-40 2.132 |
| cal_exit_settling | 3.981 | 7.275 | ns | schematic | slow_cold_low 3.981, fast_hot_low 6.747, fast_cold_high 4.204, slow_hot_low 7.275, res_bcs 5.849, res_wcs 5.227 |
| cal_switch_resistance | 71.58 | 151.4 | ohm | schematic | slow_cold_low 108.2, fast_hot_low 93.48, fast_cold_high 71.58, slow_hot_low 151.4, res_bcs 106, res_wcs 106 |
| cal_switch_resistance_window | 61.75 | 181.3 | ohm | schematic | slow_cold_low ydrop=1.25 137.4, slow_cold_low ydrop=1.35 88.63, fast_hot_low ydrop=1.25 105.4, fast_hot_low ydrop=1.35 84, fast_cold_high ydrop=1.25 84.89, fast_cold_high ydrop=1.35 61.75, slow_hot_low ydrop=1.25 181.3, slow_hot_low ydrop=1.35 129.7, res_bcs ydrop=1.25 126.5, res_bcs ydrop=1.35 91, res_wcs ydrop=1.25 126.5, res_wcs ydrop=1.35 91 |
| cal_switch_resistance_slow_hot | 84 | 181.3 | ohm | schematic | slow_cold_low temp=95 ydrop=1.25 181.3, slow_cold_low temp=95 ydrop=1.3 151.4, slow_cold_low temp=95 ydrop=1.35 129.7, fast_hot_low temp=95 ydrop=1.25 105.4, fast_hot_low temp=95 ydrop=1.3 93.48, fast_hot_low temp=95 ydrop=1.35 84, fast_cold_high temp=95 ydrop=1.25 122, fast_cold_high temp=95 ydrop=1.3 106.6, fast_cold_high temp=95 ydrop=1.35 94.56, slow_hot_low temp=95 ydrop=1.25 181.3, slow_hot_low temp=95 ydrop=1.3 151.4, slow_hot_low temp=95 ydrop=1.35 129.7, res_bcs temp=95 ydrop=1.25 148.6, res_bcs temp=95 ydrop=1.3 127.1, res_bcs temp=95 ydrop=1.35 110.9, res_wcs temp=95 ydrop=1.25 148.6, res_wcs temp=95 ydrop=1.3 127.1, res_wcs temp=95 ydrop=1.35 110.9 |
| bandwidth_slow_hot | 3.633 | 4.536 | GHz | schematic | slow_cold_low temp=95 ydrop=1.25 3.633, slow_cold_low temp=95 ydrop=1.3 3.861, slow_cold_low temp=95 ydrop=1.35 4.041, fast_hot_low temp=95 ydrop=1.25 4.3, fast_hot_low temp=95 ydrop=1.3 4.429, fast_hot_low temp=95 ydrop=1.35 4.536, fast_cold_high temp=95 ydrop=1.25 4.157, fast_cold_high temp=95 ydrop=1.3 4.317, fast_cold_high temp=95 ydrop=1.35 4.448, slow_hot_low temp=95 ydrop=1.25 3.633, slow_hot_low temp=95 ydrop=1.3 3.861, slow_hot_low temp=95 ydrop=1.35 4.041, res_bcs temp=95 ydrop=1.25 3.667, res_bcs temp=95 ydrop=1.3 3.855, res_bcs temp=95 ydrop=1.35 4.008, res_wcs temp=95 ydrop=1.25 4.148, res_wcs temp=95 ydrop=1.3 4.34, res_wcs temp=95 ydrop=1.35 4.495 |
| gain_cold | 0.9994 | 1.149 | V/V | schematic | slow_cold_low temp=-40 0.9994, fast_hot_low temp=-40 1.149, fast_cold_high temp=-40 1.131, slow_hot_low temp=-40 0.9994, res_bcs temp=-40 1.119, res_wcs temp=-40 1.005 |
| gain_hot | 0.8377 | 0.9481 | V/V | schematic | slow_cold_low temp=95 0.8377, fast_hot_low temp=95 0.9481, fast_cold_high temp=95 0.9392, slow_hot_low temp=95 0.8377, res_bcs temp=95 0.927, res_wcs temp=95 0.8482 |
| power_trim | 20.55 | 25.62 | mW | schematic | slow_cold_low 20.55, fast_hot_low 20.95, fast_cold_high 25.62, slow_hot_low 20.74, res_bcs 23.14, res_wcs 23.12 |
| trim_range_margin | 46.3 | 64.77 | mV | schematic | slow_cold_low 64.2, fast_hot_low 46.3, fast_cold_high 51.69, slow_hot_low 60.29, res_bcs 47.33, res_wcs 64.77 |
| trim_residual | 0.3687 | 0.517 | mV | schematic | slow_cold_low 0.5118, fast_hot_low 0.3687, fast_cold_high 0.4117, slow_hot_low 0.4811, res_bcs 0.3767, res_wcs 0.517 |
| comparator_alternating | 0 | 0 |  | schematic | slow_cold_low 0, fast_hot_low 0, fast_cold_high 0, slow_hot_low 0, res_bcs 0, res_wcs 0 |
| level_up_delay | 1.511 | 3.634 | ns | schematic | slow_cold_low vdd=3.0 2.539, slow_cold_low vdd=3.6 2.035, fast_hot_low vdd=3.0 2.794, fast_hot_low vdd=3.6 2.169, fast_cold_high vdd=3.0 1.933, fast_cold_high vdd=3.6 1.511, slow_hot_low vdd=3.0 3.634, slow_hot_low vdd=3.6 2.87, res_bcs vdd=3.0 2.661, res_bcs vdd=3.6 2.074, res_wcs vdd=3.0 2.661, res_wcs vdd=3.6 2.074 |
| level_up_swing | 3 | 3.6 | V | schematic | slow_cold_low vdd=3.0 3, slow_cold_low vdd=3.6 3.6, fast_hot_low vdd=3.0 3, fast_hot_low vdd=3.6 3.6, fast_cold_high vdd=3.0 3, fast_cold_high vdd=3.6 3.6, slow_hot_low vdd=3.0 3, slow_hot_low vdd=3.6 3.6, res_bcs vdd=3.0 3, res_bcs vdd=3.6 3.6, res_wcs vdd=3.0 3, res_wcs vdd=3.6 3.6 |
| level_up_delay_slow_hot | 2.169 | 3.634 | ns | schematic | slow_cold_low temp=95 vdd=3.0 3.634, slow_cold_low temp=95 vdd=3.6 2.87, fast_hot_low temp=95 vdd=3.0 2.794, fast_hot_low temp=95 vdd=3.6 2.169, fast_cold_high temp=95 vdd=3.0 2.794, fast_cold_high temp=95 vdd=3.6 2.169, slow_hot_low temp=95 vdd=3.0 3.634, slow_hot_low temp=95 vdd=3.6 2.87, res_bcs temp=95 vdd=3.0 3.159, res_bcs temp=95 vdd=3.6 2.456, res_wcs temp=95 vdd=3.0 3.159, res_wcs temp=95 vdd=3.6 2.456 |

The signoff sim run ended with exit status 1.
