# CI run of ce8fb3f

This report was written by benches/ci_report.py from signoff's report.json and spec/values.csv of each configuration, after `.ci/run` on a clean clone of commit ce8fb3f on 2026-12-25. `make test` took 4056 s. Every value below is also in doc/runs/ci_values.csv, one line each, for the scripts that cite them.

| configuration | verdict | checks passed | failed | open | not applicable | signoff |
|---|---|---|---|---|---|---|
| apace_core | PASS | 6 | 0 | 0 | 3 | 1.6c |
| apace_quad | OPEN | 2 | 0 | 1 | 6 | 1.6c |
| cal_switch | PASS | 5 | 0 | 0 | 4 | 1.6c |
| load | PASS | 5 | 0 | 0 | 4 | 1.6c |
| xconv | PASS | 6 | 0 | 0 | 3 | 1.6c |

## apace_core

| check | status | seconds | items passed |
|---|---|---|---|
| lock | pass | 0.2 | 2 of 2 |
| drc | pass | 8.3 | 1 of 1 |
| lvs | pass | 2.4 | 1 of 1 |
| pex | pass | 2.3 | 1 of 1 |
| lef | n/a | 0.0 | 0 of 0 |
| spec | pass | 4.8 | 2 of 2 |
| rebuilt | n/a | 0.0 | 0 of 0 |
| goals | n/a | 0.0 | 0 of 0 |
| faults | pass | 14.7 | 1 of 1 |

| check | item | status | text |
|---|---|---|---|
| lock | files | pass | 0 of 3 locked files are missing or changed |
| lock | limits | pass | 0 locked limits files of this name are not included |
| drc | core | pass | no violation |
| drc |  | note | density rules run only on cells with density = true |
| drc |  | note | antenna rules are not run |
| lvs | core | pass | 142 devices and 13 ports match |
| pex | core | pass | 1825 fF and 0 resistors of wiring in build/signoff/apace_core/netlists/core.spice |
| pex |  | note | wire resistance is extracted only where parasitics = "rc" |
| lef |  | note | no block is handed over with a LEF |
| spec | core_bandwidth | pass | 8.38327 GHz (at least 4) at fast; 3 values from 8.3833 to 11.054 |
| spec | corners | pass | tt, slow, fast |
| spec |  | note | decks with kit devices that are in no layout: core_alone (22) |
| spec |  | note | mismatch was not simulated |
| rebuilt |  | note | no [[rebuilt]] view is listed |
| goals |  | note | no [[goal]] has a bound |
| faults | layout_quad_b_collector_on_coll_n | pass | caught by lvs:core: in the layout, port coll_p lacks 1 npn13g2 collector; in the layout, port coll_n also has 1 npn13g2 collector |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| core_bandwidth | tt | 9.5713 | GHz | layout |
| core_bandwidth | slow | 11.0536 | GHz | layout |
| core_bandwidth | fast | 8.38327 | GHz | layout |

## apace_quad

| check | status | seconds | items passed |
|---|---|---|---|
| lock | pass | 0.1 | 2 of 2 |
| logic | n/a | 0.0 | 0 of 0 |
| liberty | n/a | 0.0 | 0 of 0 |
| arcs | n/a | 0.0 | 0 of 0 |
| reference | n/a | 0.0 | 0 of 0 |
| spec | open | 3243.1 | 50 of 51 |
| rebuilt | n/a | 0.0 | 0 of 0 |
| goals | n/a | 0.0 | 0 of 0 |
| faults | pass | 684.7 | 3 of 3 |

| check | item | status | text |
|---|---|---|---|
| lock | files | pass | 0 of 3 locked files are missing or changed |
| lock | limits | pass | 0 locked limits files of this name are not included |
| logic |  | note | no Liberty is given, and [[spec]] rows judge the model: apace-quad is an analog multiplier; its [[spec]] rows judge the transistors and the Python error model, and no cell has a Liberty view |
| liberty |  | note | no Liberty is given, and [[spec]] rows judge the model: apace-quad is an analog multiplier; its [[spec]] rows judge the transistors and the Python error model, and no cell has a Liberty view |
| arcs |  | note | no Liberty is given, and [[spec]] rows judge the model: apace-quad is an analog multiplier; its [[spec]] rows judge the transistors and the Python error model, and no cell has a Liberty view |
| reference |  | note | no Liberty is given, and [[spec]] rows judge the model: apace-quad is an analog multiplier; its [[spec]] rows judge the transistors and the Python error model, and no cell has a Liberty view |
| spec | function_typical | pass | 0.677297 % (at most 10) at tt |
| spec | function | pass | 2.94787 % (at most 10) at slow; 3 values from 0.6773 to 2.9479 |
| spec | thd | pass | -46.773 dBc (at most -40) at fast; 3 values from -51.517 to -46.773 |
| spec | bandwidth | pass | 3.50709 GHz (at least 2) at fast; 3 values from 3.5071 to 4.2763 |
| spec | peaking | pass | 0.179757 dB (at most 1) at slow; 3 values from 0.026085 to 0.17976 |
| spec | nonlinearity | pass | 0.8344 % (at most 1) at fast; 3 values from 0.8217 to 0.8344 |
| spec | power | pass | 27.278 mW (at most 30) at tt |
| spec | vce_max | pass | 1.523 V (at most 1.6) at slow temp=-40 vdd=3.6; 6 values from 1.4883 to 1.523 |
| spec | saturation | pass | 0.2113 V (at most 0.3) at slow temp=-40 vdd=3.0; 3 values from 0.1871 to 0.2113 |
| spec | trim_time | pass | 725.301 ns (at most 1000) at tt; 3 values from 725.26 to 725.3 |
| spec | offset | pass | 0.372172 mV (at most 6) at slow; 3 values from 0.24667 to 0.37217 |
| spec | offset_mismatch | pass | 2.7274 mV (at most 6) at tt sample 8; 20 values from 0.085787 to 2.7274 |
| spec | feedthrough | pass | 61.372 dB (at least 34) at slow; 3 values from 61.372 to 65.305 |
| spec | feedthrough_mismatch | pass | 40.212 dB (at least 34) at tt sample 10; 20 values from 40.212 to 57.642 |
| spec | trim_range | pass | 46.9809 mV (at least 30) at fast; 3 values from 46.981 to 64.73 |
| spec | comparator_offset | pass | 0.8326763 mV (at most 2) at tt, sigma of 40 samples |
| spec | model_thd | pass | 1.53151 dB (at most 2) at slow; 3 values from 0.21067 to 1.5315 |
| spec | logic_bench | pass | 0 (at most 0) at tt |
| spec | logic_reset | pass | 0 (at most 0) at tt |
| spec | flow_violations | pass | 0 (at most 0) at tt |
| spec | flow_slack_slow | pass | 0.2895 ns (at least 0) at tt |
| spec | flow_slack_fast | pass | 0.1227 ns (at least 0) at tt |
| spec | function_slow_hot | pass | 9.04685 % (at most 10) at slow temp=95 |
| spec | function_fast_cold | open | 11.0282 % (at most 10) at fast temp=-40 (pending: 11.03% against 10% at ff, bcs, -40 C, 3.6 V on the twin-half-cell core (signoff sim of the top bench at fast on this build; 10.37% on the single core, 11.70% at 3.0 V in make crossings) with all-rppd RL centred on K = 5.0 at tt, still missed after three recorded attempts (doc/notes/load-gain-at-crossings.md): the gain follows both the resistor corner and the converters' re share, which tails from a fixed bench reference do not cancel) |
| spec | offset_live_y | pass | 0.231904 mV (at most 6) at slow; 3 values from 0.16169 to 0.2319 |
| spec | offset_live_y_high_supply | pass | 0.259231 mV (at most 6) at slow vdd=3.6 |
| spec | offset_zero_x | pass | 2.87551 mV (at most 6) at tt sample 8; 20 values from 0.046897 to 2.8755 |
| spec | offset_negative_x | pass | 3.14585 mV (at most 6) at tt sample 7; 20 values from 0.021958 to 3.1458 |
| spec | cal_exit_step | pass | 3.7575 mV (at most 20) at fast; 3 values from 1.5678 to 3.7575 |
| spec | cal_exit_step_fast_cold | pass | 3.25838 mV (at most 20) at fast temp=-40 |
| spec | cal_exit_settling | pass | 6.458 ns (at most 20) at fast; 3 values from 3.975 to 6.458 |
| spec | cal_switch_resistance | pass | 108.237 ohm (at most 200) at slow; 3 values from 106 to 108.24 |
| spec | cal_switch_resistance_window | pass | 137.44 ohm (at most 200) at slow ydrop=1.25; 6 values from 88.629 to 137.44 |
| spec | cal_switch_resistance_slow_hot | pass | 181.324 ohm (at most 200) at slow temp=95 ydrop=1.25; 3 values from 129.72 to 181.32 |
| spec | bandwidth_slow_hot | pass | 2.83381 GHz (at least 2) at slow temp=95 ydrop=1.25; 3 values from 2.8338 to 3.2378 |
| spec | power_trim | pass | 27.6738 mW (at most 30) at tt |
| spec | vce_max_window | pass | 1.5443 V (at most 1.6) at fast temp=-40 vdd=3.6 ydrop=1.35; 12 values from 1.4383 to 1.5443 |
| spec | saturation_window | pass | 0.2113 V (at most 0.3) at slow temp=-40 vdd=3.0 ydrop=1.25; 6 values from 0.1871 to 0.2113 |
| spec | trim_range_margin | pass | 46.9809 mV (at least 42) at fast; 3 values from 46.981 to 64.73 |
| spec | trim_residual | pass | 0.515684 mV (at most 0.6) at slow; 3 values from 0.37399 to 0.51568 |
| spec | trim_drift_cold | pass | 1.08039 mV (at most 6) at tt sample 13; 20 values from 0.0029557 to 1.0804 |
| spec | trim_drift_hot | pass | 0.932834 mV (at most 6) at tt sample 18; 20 values from 0.042023 to 0.93283 |
| spec | trim_drift_redraw | pass | 0 mV (at most 0.01) at tt sample 1; 20 values from 0 to 0 |
| spec | comparator_offset_trim | pass | 0.8326763 mV (at most 1) at tt, sigma of 40 samples |
| spec | comparator_alternating | pass | 0 (at most 0) at tt; 3 values from 0 to 0 |
| spec | level_up_delay | pass | 3.01003 ns (at most 5) at fast vdd=3.0; 6 values from 2.1641 to 3.01 |
| spec | level_up_swing | pass | 2.99999 V (at least 2.9) at fast vdd=3.0; 6 values from 3 to 3.6 |
| spec | level_up_delay_slow_hot | pass | 3.87332 ns (at most 5) at slow temp=95 vdd=3.0; 2 values from 3.0512 to 3.8733 |
| spec | model_gain | pass | 0.427824 % (at most 2) at slow; 3 values from 0.33732 to 0.42782 |
| spec | model_gain_law | pass | 5.22218 % (at most 10) at fast; 3 values from 1.5079 to 5.2222 |
| spec | model_thd_low | pass | 1.27271 dB (at most 2) at slow; 3 values from 0.52698 to 1.2727 |
| spec |  | note | function_typical: the whole circuit at the typical corner alone, met before the corners are closed |
| spec |  | note | bias, trim_dac, comparator, level_up, level_down: simulated from the SPICE netlist, with no layout extracted |
| spec |  | note | power: the specification states power at 3.3 V and the typical corner only |
| spec |  | note | stretch row offset_before_trim, measured on the schematic: 0.796824 mV (no limit) at tt sample 1; 20 values from 0.79682 to 33.102 |
| spec |  | note | bias, level_up, comparator, level_down: simulated from the SPICE netlist, with no layout extracted |
| spec |  | note | stretch row noise, missed on the schematic: 18.7415 nV/rtHz (at most 15) at slow; 3 values from 15.848 to 18.741, 3 outside |
| spec |  | note | logic_bench: the controller's self-checking bench is digital and has no analog corner |
| spec |  | note | logic_reset: the Icarus reset test is digital and has no analog corner |
| spec |  | note | flow_violations: the stock OpenROAD flow closes at its own slow and fast Liberty corners |
| spec |  | note | flow_slack_slow: the stock OpenROAD flow closes at its own slow and fast Liberty corners |
| spec |  | note | flow_slack_fast: the stock OpenROAD flow closes at its own slow and fast Liberty corners |
| spec |  | note | function_slow_hot: slow devices with wcs resistors at 95 C and 3.0 V lower the gain from both the resistor corner and the converters' re share, a crossing that no corner reaches |
| spec |  | note | function_fast_cold: fast devices with bcs resistors at -40 C and 3.6 V raise the gain from both the resistor corner and the converters' re share, a crossing that no corner reaches |
| spec |  | note | offset_live_y_high_supply: slow devices at -40 C with 3.6 V on vcc and 1.08 V on vlogic leave the level shifters their least margin |
| spec |  | note | cal_exit_step_fast_cold: fast devices at -40 C and 3.6 V give the level shifter its fastest edges and the largest step, a crossing that no corner reaches |
| spec |  | note | cal_switch_resistance_slow_hot: slow devices at 95 C and 3.0 V give the cal gates their highest resistance, a crossing that no corner reaches |
| spec |  | note | bandwidth_slow_hot: slow devices at 95 C and 3.0 V give the lowest bandwidth of any case, a crossing that no corner reaches |
| spec |  | note | stretch row gain_cold, measured on the schematic: 1.07352 V/V (no limit) at tt temp=-40 |
| spec |  | note | stretch row gain_hot, measured on the schematic: 0.897413 V/V (no limit) at tt temp=95 |
| spec |  | note | power_trim: the specification states power at 3.3 V and the typical corner only |
| spec |  | note | trim_drift_cold: the bench sets its own temperatures, trimming at 27 C and reading at -40 C and 95 C, so the typical process and supply carry it |
| spec |  | note | trim_drift_hot: the bench sets its own temperatures, trimming at 27 C and reading at -40 C and 95 C, so the typical process and supply carry it |
| spec |  | note | trim_drift_redraw: the bench sets its own temperatures, trimming at 27 C and reading at -40 C and 95 C, so the typical process and supply carry it |
| spec |  | note | trim_drift_redraw is 0 in every sample |
| spec |  | note | bias, level_up, trim_dac: simulated from the SPICE netlist, with no layout extracted |
| spec |  | note | level_up_delay_slow_hot: slow devices at 95 C are the shifter's slowest crossing, which none of the three corners reaches |
| spec |  | note | commands that simulate no corner: logic (the controller's testbenches are digital and have no analog corner), flow (the flow closes the controller at the standard cells' own slow and fast Liberty corners, which no analog corner moves) |
| spec |  | note | the project's own commands, whose figures are taken as printed: model, logic, flow |
| rebuilt |  | note | no [[rebuilt]] view is listed |
| goals |  | note | no [[goal]] has a bound |
| faults | logic_inverted_decision | pass | caught by spec:logic_bench: 15278 (at most 0) at tt |
| faults | dac_msb_both_to_base_p | pass | caught by spec:trim_range: 6.39e-05 mV (at least 30) at fast; 3 values from 6.39e-05 to 0.0001581, 3 outside |
| faults | load_rl_short | pass | caught by spec:model_gain_law: 30.5909 % (at most 10) at fast; 3 values from 24.951 to 30.591, 3 outside |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| function_typical | tt | 0.677297 | % | schematic |
| function | tt | 0.677297 | % | schematic |
| function | slow | 2.94787 | % | schematic |
| function | fast | 2.26955 | % | schematic |
| thd | tt | -49.109 | dBc | schematic |
| thd | slow | -51.517 | dBc | schematic |
| thd | fast | -46.773 | dBc | schematic |
| bandwidth | tt | 3.91555 | GHz | schematic |
| bandwidth | slow | 4.27635 | GHz | schematic |
| bandwidth | fast | 3.50709 | GHz | schematic |
| peaking | tt | 0.0326032 | dB | schematic |
| peaking | slow | 0.179757 | dB | schematic |
| peaking | fast | 0.0260853 | dB | schematic |
| nonlinearity | tt | 0.8226 | % | schematic |
| nonlinearity | slow | 0.8217 | % | schematic |
| nonlinearity | fast | 0.8344 | % | schematic |
| power | tt | 27.278 | mW | schematic |
| vce_max | tt temp=-40 vdd=3.6 | 1.4934 | V | schematic |
| vce_max | tt temp=95 vdd=3.6 | 1.4895 | V | schematic |
| vce_max | slow temp=-40 vdd=3.6 | 1.523 | V | schematic |
| vce_max | slow temp=95 vdd=3.6 | 1.4883 | V | schematic |
| vce_max | fast temp=-40 vdd=3.6 | 1.4943 | V | schematic |
| vce_max | fast temp=95 vdd=3.6 | 1.4908 | V | schematic |
| saturation | tt temp=-40 vdd=3.0 | 0.1978 | V | schematic |
| saturation | slow temp=-40 vdd=3.0 | 0.2113 | V | schematic |
| saturation | fast temp=-40 vdd=3.0 | 0.1871 | V | schematic |
| trim_time | tt | 725.301 | ns | schematic |
| trim_time | slow | 725.264 | ns | schematic |
| trim_time | fast | 725.272 | ns | schematic |
| offset | tt | 0.306898 | mV | schematic |
| offset | slow | 0.372172 | mV | schematic |
| offset | fast | 0.246666 | mV | schematic |
| offset_mismatch | tt sample 1 | 1.38786 | mV | schematic |
| offset_mismatch | tt sample 2 | 0.930838 | mV | schematic |
| offset_mismatch | tt sample 3 | 0.0863047 | mV | schematic |
| offset_mismatch | tt sample 4 | 0.756192 | mV | schematic |
| offset_mismatch | tt sample 5 | 0.499602 | mV | schematic |
| offset_mismatch | tt sample 6 | 1.26077 | mV | schematic |
| offset_mismatch | tt sample 7 | 1.15623 | mV | schematic |
| offset_mismatch | tt sample 8 | 2.7274 | mV | schematic |
| offset_mismatch | tt sample 9 | 0.735613 | mV | schematic |
| offset_mismatch | tt sample 10 | 1.17977 | mV | schematic |
| offset_mismatch | tt sample 11 | 0.0857866 | mV | schematic |
| offset_mismatch | tt sample 12 | 1.15484 | mV | schematic |
| offset_mismatch | tt sample 13 | 0.368274 | mV | schematic |
| offset_mismatch | tt sample 14 | 0.119464 | mV | schematic |
| offset_mismatch | tt sample 15 | 0.999646 | mV | schematic |
| offset_mismatch | tt sample 16 | 0.479743 | mV | schematic |
| offset_mismatch | tt sample 17 | 2.24788 | mV | schematic |
| offset_mismatch | tt sample 18 | 0.378593 | mV | schematic |
| offset_mismatch | tt sample 19 | 0.851924 | mV | schematic |
| offset_mismatch | tt sample 20 | 1.82907 | mV | schematic |
| offset_before_trim | tt sample 1 | 0.796824 | mV | schematic |
| offset_before_trim | tt sample 2 | 5.45605 | mV | schematic |
| offset_before_trim | tt sample 3 | 26.1674 | mV | schematic |
| offset_before_trim | tt sample 4 | 10.6887 | mV | schematic |
| offset_before_trim | tt sample 5 | 6.92318 | mV | schematic |
| offset_before_trim | tt sample 6 | 6.26211 | mV | schematic |
| offset_before_trim | tt sample 7 | 7.46577 | mV | schematic |
| offset_before_trim | tt sample 8 | 9.36737 | mV | schematic |
| offset_before_trim | tt sample 9 | 17.5697 | mV | schematic |
| offset_before_trim | tt sample 10 | 1.34874 | mV | schematic |
| offset_before_trim | tt sample 11 | 0.84907 | mV | schematic |
| offset_before_trim | tt sample 12 | 16.0942 | mV | schematic |
| offset_before_trim | tt sample 13 | 2.78343 | mV | schematic |
| offset_before_trim | tt sample 14 | 33.1018 | mV | schematic |
| offset_before_trim | tt sample 15 | 3.50521 | mV | schematic |
| offset_before_trim | tt sample 16 | 14.2623 | mV | schematic |
| offset_before_trim | tt sample 17 | 24.023 | mV | schematic |
| offset_before_trim | tt sample 18 | 21.38 | mV | schematic |
| offset_before_trim | tt sample 19 | 7.79534 | mV | schematic |
| offset_before_trim | tt sample 20 | 7.49733 | mV | schematic |
| feedthrough | tt | 63.393 | dB | schematic |
| feedthrough | slow | 61.372 | dB | schematic |
| feedthrough | fast | 65.305 | dB | schematic |
| feedthrough_mismatch | tt sample 1 | 54.709 | dB | schematic |
| feedthrough_mismatch | tt sample 2 | 44.594 | dB | schematic |
| feedthrough_mismatch | tt sample 3 | 47.543 | dB | schematic |
| feedthrough_mismatch | tt sample 4 | 41.37 | dB | schematic |
| feedthrough_mismatch | tt sample 5 | 47.077 | dB | schematic |
| feedthrough_mismatch | tt sample 6 | 55.53 | dB | schematic |
| feedthrough_mismatch | tt sample 7 | 54.433 | dB | schematic |
| feedthrough_mismatch | tt sample 8 | 57.642 | dB | schematic |
| feedthrough_mismatch | tt sample 9 | 40.797 | dB | schematic |
| feedthrough_mismatch | tt sample 10 | 40.212 | dB | schematic |
| feedthrough_mismatch | tt sample 11 | 49.14 | dB | schematic |
| feedthrough_mismatch | tt sample 12 | 53.706 | dB | schematic |
| feedthrough_mismatch | tt sample 13 | 52.955 | dB | schematic |
| feedthrough_mismatch | tt sample 14 | 51.586 | dB | schematic |
| feedthrough_mismatch | tt sample 15 | 47.176 | dB | schematic |
| feedthrough_mismatch | tt sample 16 | 53.563 | dB | schematic |
| feedthrough_mismatch | tt sample 17 | 41.781 | dB | schematic |
| feedthrough_mismatch | tt sample 18 | 45.973 | dB | schematic |
| feedthrough_mismatch | tt sample 19 | 47.43 | dB | schematic |
| feedthrough_mismatch | tt sample 20 | 53.613 | dB | schematic |
| trim_range | tt | 56.3611 | mV | schematic |
| trim_range | slow | 64.7295 | mV | schematic |
| trim_range | fast | 46.9809 | mV | schematic |
| comparator_offset | tt, sigma of 40 samples | 0.8326762831367516 | mV | schematic |
| noise | tt | 17.1438 | nV/rtHz | schematic |
| noise | slow | 18.7415 | nV/rtHz | schematic |
| noise | fast | 15.848 | nV/rtHz | schematic |
| model_thd | tt | 0.503584 | dB | schematic |
| model_thd | slow | 1.53151 | dB | schematic |
| model_thd | fast | 0.210669 | dB | schematic |
| logic_bench | tt | 0.0 |  | configured |
| logic_reset | tt | 0.0 |  | configured |
| flow_violations | tt | 0.0 |  | configured |
| flow_slack_slow | tt | 0.2895 | ns | configured |
| flow_slack_fast | tt | 0.1227 | ns | configured |
| function_slow_hot | slow temp=95 | 9.04685 | % | schematic |
| function_fast_cold | fast temp=-40 | 11.0282 | % | schematic |
| offset_live_y | tt | 0.198439 | mV | schematic |
| offset_live_y | slow | 0.231904 | mV | schematic |
| offset_live_y | fast | 0.161686 | mV | schematic |
| offset_live_y_high_supply | slow vdd=3.6 | 0.259231 | mV | schematic |
| offset_zero_x | tt sample 1 | 1.99915 | mV | schematic |
| offset_zero_x | tt sample 2 | 1.12222 | mV | schematic |
| offset_zero_x | tt sample 3 | 0.138798 | mV | schematic |
| offset_zero_x | tt sample 4 | 1.64977 | mV | schematic |
| offset_zero_x | tt sample 5 | 0.259345 | mV | schematic |
| offset_zero_x | tt sample 6 | 0.636384 | mV | schematic |
| offset_zero_x | tt sample 7 | 2.04378 | mV | schematic |
| offset_zero_x | tt sample 8 | 2.87551 | mV | schematic |
| offset_zero_x | tt sample 9 | 0.309146 | mV | schematic |
| offset_zero_x | tt sample 10 | 0.844928 | mV | schematic |
| offset_zero_x | tt sample 11 | 0.134769 | mV | schematic |
| offset_zero_x | tt sample 12 | 2.101 | mV | schematic |
| offset_zero_x | tt sample 13 | 0.461132 | mV | schematic |
| offset_zero_x | tt sample 14 | 0.157729 | mV | schematic |
| offset_zero_x | tt sample 15 | 1.27912 | mV | schematic |
| offset_zero_x | tt sample 16 | 0.0902975 | mV | schematic |
| offset_zero_x | tt sample 17 | 2.5928 | mV | schematic |
| offset_zero_x | tt sample 18 | 0.0468965 | mV | schematic |
| offset_zero_x | tt sample 19 | 0.806095 | mV | schematic |
| offset_zero_x | tt sample 20 | 1.77016 | mV | schematic |
| offset_negative_x | tt sample 1 | 2.07951 | mV | schematic |
| offset_negative_x | tt sample 2 | 0.998057 | mV | schematic |
| offset_negative_x | tt sample 3 | 0.0988296 | mV | schematic |
| offset_negative_x | tt sample 4 | 2.39859 | mV | schematic |
| offset_negative_x | tt sample 5 | 0.696953 | mV | schematic |
| offset_negative_x | tt sample 6 | 0.056717 | mV | schematic |
| offset_negative_x | tt sample 7 | 3.14585 | mV | schematic |
| offset_negative_x | tt sample 8 | 2.67588 | mV | schematic |
| offset_negative_x | tt sample 9 | 0.0219577 | mV | schematic |
| offset_negative_x | tt sample 10 | 0.554488 | mV | schematic |
| offset_negative_x | tt sample 11 | 0.172027 | mV | schematic |
| offset_negative_x | tt sample 12 | 3.00577 | mV | schematic |
| offset_negative_x | tt sample 13 | 1.37044 | mV | schematic |
| offset_negative_x | tt sample 14 | 0.443211 | mV | schematic |
| offset_negative_x | tt sample 15 | 1.79034 | mV | schematic |
| offset_negative_x | tt sample 16 | 0.335638 | mV | schematic |
| offset_negative_x | tt sample 17 | 2.40244 | mV | schematic |
| offset_negative_x | tt sample 18 | 0.0859677 | mV | schematic |
| offset_negative_x | tt sample 19 | 0.865493 | mV | schematic |
| offset_negative_x | tt sample 20 | 1.90063 | mV | schematic |
| cal_exit_step | tt | 2.13774 | mV | schematic |
| cal_exit_step | slow | 1.56777 | mV | schematic |
| cal_exit_step | fast | 3.7575 | mV | schematic |
| cal_exit_step_fast_cold | fast temp=-40 | 3.25838 | mV | schematic |
| cal_exit_settling | tt | 5.555 | ns | schematic |
| cal_exit_settling | slow | 3.975 | ns | schematic |
| cal_exit_settling | fast | 6.458 | ns | schematic |
| cal_switch_resistance | tt | 106.0 | ohm | schematic |
| cal_switch_resistance | slow | 108.237 | ohm | schematic |
| cal_switch_resistance | fast | 106.585 | ohm | schematic |
| cal_switch_resistance_window | tt ydrop=1.25 | 126.546 | ohm | schematic |
| cal_switch_resistance_window | tt ydrop=1.35 | 91.004 | ohm | schematic |
| cal_switch_resistance_window | slow ydrop=1.25 | 137.44 | ohm | schematic |
| cal_switch_resistance_window | slow ydrop=1.35 | 88.629 | ohm | schematic |
| cal_switch_resistance_window | fast ydrop=1.25 | 122.049 | ohm | schematic |
| cal_switch_resistance_window | fast ydrop=1.35 | 94.561 | ohm | schematic |
| cal_switch_resistance_slow_hot | slow temp=95 ydrop=1.25 | 181.324 | ohm | schematic |
| cal_switch_resistance_slow_hot | slow temp=95 ydrop=1.3 | 151.459 | ohm | schematic |
| cal_switch_resistance_slow_hot | slow temp=95 ydrop=1.35 | 129.722 | ohm | schematic |
| bandwidth_slow_hot | slow temp=95 ydrop=1.25 | 2.83381 | GHz | schematic |
| bandwidth_slow_hot | slow temp=95 ydrop=1.3 | 3.05789 | GHz | schematic |
| bandwidth_slow_hot | slow temp=95 ydrop=1.35 | 3.23781 | GHz | schematic |
| gain_cold | tt temp=-40 | 1.07352 | V/V | schematic |
| gain_hot | tt temp=95 | 0.897413 | V/V | schematic |
| power_trim | tt | 27.6738 | mW | schematic |
| vce_max_window | tt temp=-40 vdd=3.6 ydrop=1.25 | 1.4834 | V | schematic |
| vce_max_window | tt temp=-40 vdd=3.6 ydrop=1.35 | 1.5434 | V | schematic |
| vce_max_window | tt temp=95 vdd=3.6 ydrop=1.25 | 1.4396 | V | schematic |
| vce_max_window | tt temp=95 vdd=3.6 ydrop=1.35 | 1.5395 | V | schematic |
| vce_max_window | slow temp=-40 vdd=3.6 ydrop=1.25 | 1.5227 | V | schematic |
| vce_max_window | slow temp=-40 vdd=3.6 ydrop=1.35 | 1.5426 | V | schematic |
| vce_max_window | slow temp=95 vdd=3.6 ydrop=1.25 | 1.4383 | V | schematic |
| vce_max_window | slow temp=95 vdd=3.6 ydrop=1.35 | 1.5382 | V | schematic |
| vce_max_window | fast temp=-40 vdd=3.6 ydrop=1.25 | 1.4449 | V | schematic |
| vce_max_window | fast temp=-40 vdd=3.6 ydrop=1.35 | 1.5443 | V | schematic |
| vce_max_window | fast temp=95 vdd=3.6 ydrop=1.25 | 1.4409 | V | schematic |
| vce_max_window | fast temp=95 vdd=3.6 ydrop=1.35 | 1.5408 | V | schematic |
| saturation_window | tt temp=-40 vdd=3.0 ydrop=1.25 | 0.1979 | V | schematic |
| saturation_window | tt temp=-40 vdd=3.0 ydrop=1.35 | 0.1977 | V | schematic |
| saturation_window | slow temp=-40 vdd=3.0 ydrop=1.25 | 0.2113 | V | schematic |
| saturation_window | slow temp=-40 vdd=3.0 ydrop=1.35 | 0.2112 | V | schematic |
| saturation_window | fast temp=-40 vdd=3.0 ydrop=1.25 | 0.1872 | V | schematic |
| saturation_window | fast temp=-40 vdd=3.0 ydrop=1.35 | 0.1871 | V | schematic |
| trim_range_margin | tt | 56.3611 | mV | schematic |
| trim_range_margin | slow | 64.7295 | mV | schematic |
| trim_range_margin | fast | 46.9809 | mV | schematic |
| trim_residual | tt | 0.4489 | mV | schematic |
| trim_residual | slow | 0.515684 | mV | schematic |
| trim_residual | fast | 0.373994 | mV | schematic |
| trim_drift_cold | tt sample 1 | 0.633913 | mV | schematic |
| trim_drift_cold | tt sample 2 | 0.825918 | mV | schematic |
| trim_drift_cold | tt sample 3 | 0.00712723 | mV | schematic |
| trim_drift_cold | tt sample 4 | 0.407036 | mV | schematic |
| trim_drift_cold | tt sample 5 | 0.939724 | mV | schematic |
| trim_drift_cold | tt sample 6 | 0.831635 | mV | schematic |
| trim_drift_cold | tt sample 7 | 0.888372 | mV | schematic |
| trim_drift_cold | tt sample 8 | 0.265603 | mV | schematic |
| trim_drift_cold | tt sample 9 | 0.770628 | mV | schematic |
| trim_drift_cold | tt sample 10 | 0.00295569 | mV | schematic |
| trim_drift_cold | tt sample 11 | 0.320973 | mV | schematic |
| trim_drift_cold | tt sample 12 | 0.865317 | mV | schematic |
| trim_drift_cold | tt sample 13 | 1.08039 | mV | schematic |
| trim_drift_cold | tt sample 14 | 0.332709 | mV | schematic |
| trim_drift_cold | tt sample 15 | 0.536363 | mV | schematic |
| trim_drift_cold | tt sample 16 | 0.0876934 | mV | schematic |
| trim_drift_cold | tt sample 17 | 0.576635 | mV | schematic |
| trim_drift_cold | tt sample 18 | 0.305373 | mV | schematic |
| trim_drift_cold | tt sample 19 | 0.33065 | mV | schematic |
| trim_drift_cold | tt sample 20 | 0.228608 | mV | schematic |
| trim_drift_hot | tt sample 1 | 0.0420233 | mV | schematic |
| trim_drift_hot | tt sample 2 | 0.0647044 | mV | schematic |
| trim_drift_hot | tt sample 3 | 0.3957 | mV | schematic |
| trim_drift_hot | tt sample 4 | 0.119525 | mV | schematic |
| trim_drift_hot | tt sample 5 | 0.220153 | mV | schematic |
| trim_drift_hot | tt sample 6 | 0.0646344 | mV | schematic |
| trim_drift_hot | tt sample 7 | 0.337448 | mV | schematic |
| trim_drift_hot | tt sample 8 | 0.121384 | mV | schematic |
| trim_drift_hot | tt sample 9 | 0.759901 | mV | schematic |
| trim_drift_hot | tt sample 10 | 0.41806 | mV | schematic |
| trim_drift_hot | tt sample 11 | 0.188882 | mV | schematic |
| trim_drift_hot | tt sample 12 | 0.463214 | mV | schematic |
| trim_drift_hot | tt sample 13 | 0.395061 | mV | schematic |
| trim_drift_hot | tt sample 14 | 0.344059 | mV | schematic |
| trim_drift_hot | tt sample 15 | 0.239877 | mV | schematic |
| trim_drift_hot | tt sample 16 | 0.812842 | mV | schematic |
| trim_drift_hot | tt sample 17 | 0.138722 | mV | schematic |
| trim_drift_hot | tt sample 18 | 0.932834 | mV | schematic |
| trim_drift_hot | tt sample 19 | 0.396123 | mV | schematic |
| trim_drift_hot | tt sample 20 | 0.741705 | mV | schematic |
| trim_drift_redraw | tt sample 1 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 2 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 3 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 4 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 5 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 6 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 7 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 8 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 9 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 10 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 11 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 12 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 13 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 14 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 15 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 16 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 17 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 18 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 19 | 0.0 | mV | schematic |
| trim_drift_redraw | tt sample 20 | 0.0 | mV | schematic |
| comparator_offset_trim | tt, sigma of 40 samples | 0.8326762831367516 | mV | schematic |
| comparator_alternating | tt | 0.0 |  | schematic |
| comparator_alternating | slow | 0.0 |  | schematic |
| comparator_alternating | fast | 0.0 |  | schematic |
| level_up_delay | tt vdd=3.0 | 2.84848 | ns | schematic |
| level_up_delay | tt vdd=3.6 | 2.21665 | ns | schematic |
| level_up_delay | slow vdd=3.0 | 2.70367 | ns | schematic |
| level_up_delay | slow vdd=3.6 | 2.16415 | ns | schematic |
| level_up_delay | fast vdd=3.0 | 3.01003 | ns | schematic |
| level_up_delay | fast vdd=3.6 | 2.33076 | ns | schematic |
| level_up_swing | tt vdd=3.0 | 3.0 | V | schematic |
| level_up_swing | tt vdd=3.6 | 3.6 | V | schematic |
| level_up_swing | slow vdd=3.0 | 3.0 | V | schematic |
| level_up_swing | slow vdd=3.6 | 3.6 | V | schematic |
| level_up_swing | fast vdd=3.0 | 2.99999 | V | schematic |
| level_up_swing | fast vdd=3.6 | 3.6 | V | schematic |
| level_up_delay_slow_hot | slow temp=95 vdd=3.0 | 3.87332 | ns | schematic |
| level_up_delay_slow_hot | slow temp=95 vdd=3.6 | 3.05122 | ns | schematic |
| model_gain | tt | 0.382807 | % | schematic |
| model_gain | slow | 0.427824 | % | schematic |
| model_gain | fast | 0.337325 | % | schematic |
| model_gain_law | tt | 1.5079 | % | schematic |
| model_gain_law | slow | 2.34193 | % | schematic |
| model_gain_law | fast | 5.22218 | % | schematic |
| model_thd_low | tt | 0.780946 | dB | schematic |
| model_thd_low | slow | 1.27271 | dB | schematic |
| model_thd_low | fast | 0.526984 | dB | schematic |

## cal_switch

| check | status | seconds | items passed |
|---|---|---|---|
| lock | pass | 0.0 | 1 of 1 |
| drc | pass | 8.1 | 1 of 1 |
| lvs | pass | 0.8 | 1 of 1 |
| pex | pass | 0.8 | 1 of 1 |
| lef | n/a | 0.0 | 0 of 0 |
| spec | pass | 3.1 | 2 of 2 |
| rebuilt | n/a | 0.0 | 0 of 0 |
| goals | n/a | 0.0 | 0 of 0 |
| faults | n/a | 0.0 | 0 of 0 |

| check | item | status | text |
|---|---|---|---|
| lock | files | pass | 0 of 3 locked files are missing or changed |
| drc | cal_switch | pass | no violation |
| drc |  | note | density rules run only on cells with density = true |
| drc |  | note | antenna rules are not run |
| lvs | cal_switch | pass | 18 devices and 8 ports match |
| pex | cal_switch | pass | 133.9 fF and 0 resistors of wiring in build/signoff/cal_switch/netlists/cal_switch.spice |
| pex |  | note | wire resistance is extracted only where parasitics = "rc" |
| lef |  | note | no block is handed over with a LEF |
| spec | cal_switch_gate | pass | 137.196 ohm (at most 200) at slow; 3 values from 121.92 to 137.2 |
| spec | corners | pass | tt, slow, fast |
| spec |  | note | mismatch was not simulated |
| rebuilt |  | note | no [[rebuilt]] view is listed |
| goals |  | note | no [[goal]] has a bound |
| faults |  | note | no [[fault]] is listed for this run |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| cal_switch_gate | tt | 126.394 | ohm | layout |
| cal_switch_gate | slow | 137.196 | ohm | layout |
| cal_switch_gate | fast | 121.924 | ohm | layout |

## load

| check | status | seconds | items passed |
|---|---|---|---|
| lock | pass | 0.0 | 1 of 1 |
| drc | pass | 7.3 | 1 of 1 |
| lvs | pass | 0.9 | 1 of 1 |
| pex | pass | 0.9 | 1 of 1 |
| lef | n/a | 0.0 | 0 of 0 |
| spec | pass | 1.6 | 2 of 2 |
| rebuilt | n/a | 0.0 | 0 of 0 |
| goals | n/a | 0.0 | 0 of 0 |
| faults | n/a | 0.0 | 0 of 0 |

| check | item | status | text |
|---|---|---|---|
| lock | files | pass | 0 of 3 locked files are missing or changed |
| drc | load | pass | no violation |
| drc |  | note | density rules run only on cells with density = true |
| drc |  | note | antenna rules are not run |
| lvs | load | pass | 21 devices and 7 ports match |
| pex | load | pass | 314.1 fF and 0 resistors of wiring in build/signoff/load/netlists/load.spice |
| pex |  | note | wire resistance is extracted only where parasitics = "rc" |
| lef |  | note | no block is handed over with a LEF |
| spec | load_bandwidth | pass | 3.29543 GHz (at least 3) at slow; 3 values from 3.2954 to 3.7451 |
| spec | corners | pass | tt, slow, fast |
| spec |  | note | decks with kit devices that are in no layout: load_alone (1) |
| spec |  | note | mismatch was not simulated |
| rebuilt |  | note | no [[rebuilt]] view is listed |
| goals |  | note | no [[goal]] has a bound |
| faults |  | note | no [[fault]] is listed for this run |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| load_bandwidth | tt | 3.51979 | GHz | layout |
| load_bandwidth | slow | 3.29543 | GHz | layout |
| load_bandwidth | fast | 3.74509 | GHz | layout |

## xconv

| check | status | seconds | items passed |
|---|---|---|---|
| lock | pass | 0.1 | 1 of 1 |
| drc | pass | 9.6 | 1 of 1 |
| lvs | pass | 1.3 | 1 of 1 |
| pex | pass | 1.3 | 1 of 1 |
| lef | n/a | 0.0 | 0 of 0 |
| spec | pass | 3.4 | 2 of 2 |
| rebuilt | n/a | 0.0 | 0 of 0 |
| goals | n/a | 0.0 | 0 of 0 |
| faults | pass | 15.1 | 1 of 1 |

| check | item | status | text |
|---|---|---|---|
| lock | files | pass | 0 of 3 locked files are missing or changed |
| drc | xconv | pass | no violation |
| drc |  | note | density rules run only on cells with density = true |
| drc |  | note | antenna rules are not run |
| lvs | xconv | pass | 68 devices and 7 ports match |
| pex | xconv | pass | 865.9 fF and 0 resistors of wiring in build/signoff/xconv/netlists/xconv.spice |
| pex |  | note | wire resistance is extracted only where parasitics = "rc" |
| lef |  | note | no block is handed over with a LEF |
| spec | xconv_gm | pass | 8.08332 mA/V (at least 7.8, at most 9.6) at slow; 3 values from 8.0833 to 8.4343 |
| spec | corners | pass | tt, slow, fast |
| spec |  | note | decks with kit devices that are in no layout: xconv_alone (1) |
| spec |  | note | mismatch was not simulated |
| rebuilt |  | note | no [[rebuilt]] view is listed |
| goals |  | note | no [[goal]] has a bound |
| faults | layout_xconv_emitter_on_wrong_half | pass | caught by lvs:xconv: npn13g2: 3 in the layout, 2 in the schematic (parallel ones as one); in the layout, port vss also has 1 npn13g2 substrate; in the layout, port xp also has 1 npn13g2 base; in the layout, port tail_w also has 1 npn13g2 collector; unmatched nets of the layout: (emitter)@(14.4,0) (2 npn13g2 emitter, 1 rppd end, 1 sg13_hv_nmos source/drain); unmatched nets of the schematic: xdeg_p (1 npn13g2 emitter, 1 rppd end, 1 sg13_hv_nmos source/drain), xdeg_n (1 npn13g2 emitter, 1 rppd end, 1 sg13_hv_nmos source/drain) |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| xconv_gm | tt | 8.26165 | mA/V | layout |
| xconv_gm | slow | 8.08332 | mA/V | layout |
| xconv_gm | fast | 8.43425 | mA/V | layout |
