# CI run of f6cafd9

This report was written by benches/ci_report.py from signoff's report.json and spec/values.csv of each configuration, after `.ci/run` on a clean clone of commit f6cafd9 on 2026-12-24. `make test` took 2912 s. Every value below is also in doc/runs/ci_values.csv, one line each, for the scripts that cite them.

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
| drc | pass | 6.5 | 1 of 1 |
| lvs | pass | 2.0 | 1 of 1 |
| pex | pass | 1.9 | 1 of 1 |
| lef | n/a | 0.0 | 0 of 0 |
| spec | pass | 4.0 | 2 of 2 |
| rebuilt | n/a | 0.0 | 0 of 0 |
| goals | n/a | 0.0 | 0 of 0 |
| faults | pass | 11.8 | 1 of 1 |

| check | item | status | text |
|---|---|---|---|
| lock | files | pass | 0 of 3 locked files are missing or changed |
| lock | limits | pass | 0 locked limits files of this name are not included |
| drc | core | pass | no violation |
| drc |  | note | density rules run only on cells with density = true |
| drc |  | note | antenna rules are not run |
| lvs | core | pass | 111 devices and 11 ports match |
| pex | core | pass | 1218 fF and 0 resistors of wiring in build/signoff/apace_core/netlists/core.spice |
| pex |  | note | wire resistance is extracted only where parasitics = "rc" |
| lef |  | note | no block is handed over with a LEF |
| spec | core_bandwidth | pass | 10.2893 GHz (at least 4) at fast; 3 values from 10.289 to 12.507 |
| spec | corners | pass | tt, slow, fast |
| spec |  | note | decks with kit devices that are in no layout: core_alone (14) |
| spec |  | note | mismatch was not simulated |
| rebuilt |  | note | no [[rebuilt]] view is listed |
| goals |  | note | no [[goal]] has a bound |
| faults | layout_quad_b_collector_on_coll_n | pass | caught by lvs:core: in the layout, port coll_p lacks 1 npn13g2 collector; in the layout, port coll_n also has 1 npn13g2 collector |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| core_bandwidth | tt | 11.3759 | GHz | layout |
| core_bandwidth | slow | 12.5068 | GHz | layout |
| core_bandwidth | fast | 10.2893 | GHz | layout |

## apace_quad

| check | status | seconds | items passed |
|---|---|---|---|
| lock | pass | 0.0 | 2 of 2 |
| logic | n/a | 0.0 | 0 of 0 |
| liberty | n/a | 0.0 | 0 of 0 |
| arcs | n/a | 0.0 | 0 of 0 |
| reference | n/a | 0.0 | 0 of 0 |
| spec | open | 2314.7 | 47 of 50 |
| rebuilt | n/a | 0.0 | 0 of 0 |
| goals | n/a | 0.0 | 0 of 0 |
| faults | pass | 503.8 | 3 of 3 |

| check | item | status | text |
|---|---|---|---|
| lock | files | pass | 0 of 3 locked files are missing or changed |
| lock | limits | pass | 0 locked limits files of this name are not included |
| logic |  | note | no Liberty is given, and [[spec]] rows judge the model: apace-quad is an analog multiplier; its [[spec]] rows judge the transistors and the Python error model, and no cell has a Liberty view |
| liberty |  | note | no Liberty is given, and [[spec]] rows judge the model: apace-quad is an analog multiplier; its [[spec]] rows judge the transistors and the Python error model, and no cell has a Liberty view |
| arcs |  | note | no Liberty is given, and [[spec]] rows judge the model: apace-quad is an analog multiplier; its [[spec]] rows judge the transistors and the Python error model, and no cell has a Liberty view |
| reference |  | note | no Liberty is given, and [[spec]] rows judge the model: apace-quad is an analog multiplier; its [[spec]] rows judge the transistors and the Python error model, and no cell has a Liberty view |
| spec | function_typical | pass | 0.851155 % (at most 10) at tt |
| spec | function | pass | 2.5107 % (at most 10) at fast; 3 values from 0.85115 to 2.5107 |
| spec | thd | pass | -47.281 dBc (at most -40) at fast; 3 values from -52.312 to -47.281 |
| spec | bandwidth | pass | 4.317 GHz (at least 2) at fast; 3 values from 4.317 to 5.0916 |
| spec | peaking | pass | 0.142983 dB (at most 1) at slow; 3 values from 0.1052 to 0.14298 |
| spec | nonlinearity | pass | 0.5459 % (at most 1) at fast; 3 values from 0.434 to 0.5459 |
| spec | power | pass | 22.683 mW (at most 30) at tt |
| spec | vce_max | pass | 1.5405 V (at most 1.6) at fast temp=95 vdd=3.6; 6 values from 1.525 to 1.5405 |
| spec | saturation | pass | 0.2083 V (at most 0.3) at slow temp=-40 vdd=3.0; 3 values from 0.1849 to 0.2083 |
| spec | trim_time | pass | 385.278 ns (at most 1000) at fast; 3 values from 385.26 to 385.28 |
| spec | offset | pass | 0.418266 mV (at most 6) at slow; 3 values from 0.32189 to 0.41827 |
| spec | offset_mismatch | pass | 1.92476 mV (at most 6) at tt sample 17; 20 values from 0.091646 to 1.9248 |
| spec | feedthrough | pass | 89.304 dB (at least 34) at fast; 3 values from 89.304 to 104.62 |
| spec | feedthrough_mismatch | pass | 43.247 dB (at least 34) at tt sample 14; 20 values from 43.247 to 72.642 |
| spec | trim_range | pass | 46.7713 mV (at least 30) at fast; 3 values from 46.771 to 64.201 |
| spec | comparator_offset | pass | 0.8996256 mV (at most 2) at tt, sigma of 40 samples |
| spec | model_thd | pass | 0.969127 dB (at most 2) at slow; 3 values from 0.17683 to 0.96913 |
| spec | logic_bench | pass | 0 (at most 0) at tt |
| spec | logic_reset | pass | 0 (at most 0) at tt |
| spec | flow_violations | pass | 0 (at most 0) at tt |
| spec | flow_slack_slow | pass | 0.2904 ns (at least 0) at tt |
| spec | flow_slack_fast | pass | 0.123 ns (at least 0) at tt |
| spec | function_slow_hot | pass | 9.53943 % (at most 10) at slow temp=95 |
| spec | function_fast_cold | open | 10.3695 % (at most 10) at fast temp=-40 (pending: 10.37% against 10% at ff, bcs, -40 C, 3.6 V (11.70% at 3.0 V, make crossings) with all-rppd RL centred on K = 5.0 at tt, still missed after three recorded attempts (doc/notes/load-gain-at-crossings.md): the gain follows both the resistor corner and the converters' re share, which tails from a fixed bench reference do not cancel) |
| spec | offset_live_y | pass | 0.426784 mV (at most 6) at slow; 3 values from 0.33019 to 0.42678 |
| spec | offset_live_y_high_supply | pass | 0.433415 mV (at most 6) at slow vdd=3.6 |
| spec | cal_exit_step | pass | 3.91939 mV (at most 20) at fast; 3 values from 1.6527 to 3.9194 |
| spec | cal_exit_step_fast_cold | pass | 3.36635 mV (at most 20) at fast temp=-40 |
| spec | cal_exit_settling | pass | 6.446 ns (at most 20) at fast; 3 values from 3.981 to 6.446 |
| spec | cal_switch_resistance | pass | 108.234 ohm (at most 200) at slow; 3 values from 106 to 108.23 |
| spec | cal_switch_resistance_window | pass | 137.434 ohm (at most 200) at slow ydrop=1.25; 6 values from 88.627 to 137.43 |
| spec | cal_switch_resistance_slow_hot | pass | 181.297 ohm (at most 200) at slow temp=95 ydrop=1.25; 3 values from 129.71 to 181.3 |
| spec | bandwidth_slow_hot | pass | 3.63284 GHz (at least 2) at slow temp=95 ydrop=1.25; 3 values from 3.6328 to 4.0408 |
| spec | power_trim | pass | 23.1337 mW (at most 30) at tt |
| spec | vce_max_window | pass | 1.5905 V (at most 1.6) at fast temp=95 vdd=3.6 ydrop=1.35; 12 values from 1.4751 to 1.5905 |
| spec | saturation_window | pass | 0.2084 V (at most 0.3) at slow temp=-40 vdd=3.0 ydrop=1.25; 6 values from 0.1848 to 0.2084 |
| spec | trim_range_margin | pass | 46.7713 mV (at least 42) at fast; 3 values from 46.771 to 64.201 |
| spec | trim_residual | pass | 0.511811 mV (at most 0.6) at slow; 3 values from 0.37252 to 0.51181 |
| spec | trim_drift_cold | pass | 1.20416 mV (at most 6) at tt sample 6; 20 values from 0.097702 to 1.2042 |
| spec | trim_drift_hot | pass | 2.06512 mV (at most 6) at tt sample 6; 20 values from 0.029148 to 2.0651 |
| spec | trim_drift_redraw | pass | 0 mV (at most 0.01) at tt sample 1; 20 values from 0 to 0 |
| spec | comparator_alternating | pass | 0 (at most 0) at tt; 3 values from 0 to 0 |
| spec | level_up_delay | pass | 2.79351 ns (at most 5) at fast vdd=3.0; 6 values from 2.0348 to 2.7935 |
| spec | level_up_swing | pass | 2.99999 V (at least 2.9) at fast vdd=3.0; 6 values from 3 to 3.6 |
| spec | level_up_delay_slow_hot | pass | 3.63353 ns (at most 5) at slow temp=95 vdd=3.0; 2 values from 2.8704 to 3.6335 |
| spec | model_gain | pass | 0.67857 % (at most 2) at slow; 3 values from 0.64797 to 0.67857 |
| spec | model_gain_law | pass | 5.46018 % (at most 10) at fast; 3 values from 0.67073 to 5.4602 |
| spec | model_thd_low | pass | 1.221 dB (at most 2) at slow; 3 values from 0.59484 to 1.221 |
| spec | eye_height_error | open | 17.3729 % (at most 10) at tt (pending: the model's 10 GBd eye after the trim is 17.4% smaller than the transistors' at tt (46.7 against 56.5 mV; 8.9% at slow and 24.7% at fast in make eye, doc/runs/eye.md), still missed after three recorded attempts on the model (doc/notes/eye-model-too-open.md): the transistors close the eye in the core at full scale, which the law's static core with one large-signal pole fitted from full-scale tones matches only in part) |
| spec | eye_rlm_error | open | 0.0346964 (at most 0.01) at tt (pending: the model's ratio of level mismatch at 10 GBd is 0.960 against the transistors' 0.925 at tt (difference 0.035; 0.031 at slow and 0.037 at fast in make eye), still missed after three recorded attempts (doc/notes/eye-model-too-open.md): the transistors compress their outer levels more than their inner ones, and no form of the law's large-signal pole found so far does that while keeping the third harmonic of full-scale tones) |
| spec |  | note | function_typical: the whole circuit at the typical corner alone, met before the corners are closed |
| spec |  | note | bias, trim_dac, comparator, level_up, level_down: simulated from the SPICE netlist, with no layout extracted |
| spec |  | note | power: the specification states power at 3.3 V and the typical corner only |
| spec |  | note | stretch row offset_before_trim, measured on the schematic: 5.51529 mV (no limit) at tt sample 1; 20 values from 0.2687 to 40.35 |
| spec |  | note | bias, level_up, comparator, level_down: simulated from the SPICE netlist, with no layout extracted |
| spec |  | note | stretch row noise, met on the schematic: 14.1608 nV/rtHz (at most 15) at slow; 3 values from 12.171 to 14.161 |
| spec |  | note | logic_bench: the controller's self-checking bench is digital and has no analog corner |
| spec |  | note | logic_reset: the Icarus reset test is digital and has no analog corner |
| spec |  | note | flow_violations: the stock OpenROAD flow closes at its own slow and fast Liberty corners |
| spec |  | note | flow_slack_slow: the stock OpenROAD flow closes at its own slow and fast Liberty corners |
| spec |  | note | flow_slack_fast: the stock OpenROAD flow closes at its own slow and fast Liberty corners |
| spec |  | note | function_slow_hot: slow devices with wcs resistors at 95 C and 3.0 V lower the gain from both the resistor corner and the converters' re share, a crossing that no corner reaches |
| spec |  | note | function_fast_cold: fast devices with bcs resistors at -40 C and 3.6 V raise the gain from both the resistor corner and the converters' re share, a crossing that no corner reaches |
| spec |  | note | offset_live_y_high_supply: slow devices at -40 C with 3.6 V on vcc and 1.08 V on vlogic leave the level shifters their least margin |
| spec |  | note | stretch row offset_zero_x, missed on the schematic: 12.9813 mV (at most 6) at tt sample 19; 20 values from 0.33586 to 12.981, 8 outside |
| spec |  | note | stretch row offset_negative_x, missed on the schematic: 24.5245 mV (at most 6) at tt sample 19; 20 values from 0.027617 to 24.524, 13 outside |
| spec |  | note | cal_exit_step_fast_cold: fast devices at -40 C and 3.6 V give the level shifter its fastest edges and the largest step, a crossing that no corner reaches |
| spec |  | note | cal_switch_resistance_slow_hot: slow devices at 95 C and 3.0 V give the cal gates their highest resistance, a crossing that no corner reaches |
| spec |  | note | bandwidth_slow_hot: slow devices at 95 C and 3.0 V give the lowest bandwidth of any case, a crossing that no corner reaches |
| spec |  | note | stretch row gain_cold, measured on the schematic: 1.06075 V/V (no limit) at tt temp=-40 |
| spec |  | note | stretch row gain_hot, measured on the schematic: 0.8874 V/V (no limit) at tt temp=95 |
| spec |  | note | power_trim: the specification states power at 3.3 V and the typical corner only |
| spec |  | note | trim_drift_cold: the bench sets its own temperatures, trimming at 27 C and reading at -40 C and 95 C, so the typical process and supply carry it |
| spec |  | note | trim_drift_hot: the bench sets its own temperatures, trimming at 27 C and reading at -40 C and 95 C, so the typical process and supply carry it |
| spec |  | note | trim_drift_redraw: the bench sets its own temperatures, trimming at 27 C and reading at -40 C and 95 C, so the typical process and supply carry it |
| spec |  | note | trim_drift_redraw is 0 in every sample |
| spec |  | note | bias, level_up, trim_dac: simulated from the SPICE netlist, with no layout extracted |
| spec |  | note | level_up_delay_slow_hot: slow devices at 95 C are the shifter's slowest crossing, which none of the three corners reaches |
| spec |  | note | eye_height_error: the trim, the eye transient and a model fit take several CPU minutes a corner, so CI compares the eye at the typical corner alone; the records give the model's eyes at slow and fast |
| spec |  | note | eye_rlm_error: the trim, the eye transient and a model fit take several CPU minutes a corner, so CI compares the eye at the typical corner alone; the records give the model's eyes at slow and fast |
| spec |  | note | commands that simulate no corner: logic (the controller's testbenches are digital and have no analog corner), flow (the flow closes the controller at the standard cells' own slow and fast Liberty corners, which no analog corner moves) |
| spec |  | note | the project's own commands, whose figures are taken as printed: model, logic, flow, eye |
| rebuilt |  | note | no [[rebuilt]] view is listed |
| goals |  | note | no [[goal]] has a bound |
| faults | logic_inverted_decision | pass | caught by spec:logic_bench: 6199 (at most 0) at tt |
| faults | dac_msb_both_to_base_p | pass | caught by spec:trim_range: 6.173e-05 mV (at least 30) at fast; 3 values from 6.173e-05 to 0.00014256, 3 outside |
| faults | load_rl_short | pass | caught by spec:model_gain_law: 29.7467 % (at most 10) at fast; 3 values from 25.147 to 29.747, 3 outside |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| function_typical | tt | 0.851155 | % | schematic |
| function | tt | 0.851155 | % | schematic |
| function | slow | 1.15085 | % | schematic |
| function | fast | 2.5107 | % | schematic |
| thd | tt | -49.632 | dBc | schematic |
| thd | slow | -52.312 | dBc | schematic |
| thd | fast | -47.281 | dBc | schematic |
| bandwidth | tt | 4.75099 | GHz | schematic |
| bandwidth | slow | 5.09156 | GHz | schematic |
| bandwidth | fast | 4.317 | GHz | schematic |
| peaking | tt | 0.105197 | dB | schematic |
| peaking | slow | 0.142983 | dB | schematic |
| peaking | fast | 0.10895 | dB | schematic |
| nonlinearity | tt | 0.4888 | % | schematic |
| nonlinearity | slow | 0.434 | % | schematic |
| nonlinearity | fast | 0.5459 | % | schematic |
| power | tt | 22.683 | mW | schematic |
| vce_max | tt temp=-40 vdd=3.6 | 1.525 | V | schematic |
| vce_max | tt temp=95 vdd=3.6 | 1.5402 | V | schematic |
| vce_max | slow temp=-40 vdd=3.6 | 1.5353 | V | schematic |
| vce_max | slow temp=95 vdd=3.6 | 1.5402 | V | schematic |
| vce_max | fast temp=-40 vdd=3.6 | 1.525 | V | schematic |
| vce_max | fast temp=95 vdd=3.6 | 1.5405 | V | schematic |
| saturation | tt temp=-40 vdd=3.0 | 0.1952 | V | schematic |
| saturation | slow temp=-40 vdd=3.0 | 0.2083 | V | schematic |
| saturation | fast temp=-40 vdd=3.0 | 0.1849 | V | schematic |
| trim_time | tt | 385.272 | ns | schematic |
| trim_time | slow | 385.265 | ns | schematic |
| trim_time | fast | 385.278 | ns | schematic |
| offset | tt | 0.375315 | mV | schematic |
| offset | slow | 0.418266 | mV | schematic |
| offset | fast | 0.321893 | mV | schematic |
| offset_mismatch | tt sample 1 | 0.158238 | mV | schematic |
| offset_mismatch | tt sample 2 | 0.329256 | mV | schematic |
| offset_mismatch | tt sample 3 | 0.238794 | mV | schematic |
| offset_mismatch | tt sample 4 | 1.04444 | mV | schematic |
| offset_mismatch | tt sample 5 | 0.722042 | mV | schematic |
| offset_mismatch | tt sample 6 | 0.332641 | mV | schematic |
| offset_mismatch | tt sample 7 | 0.18264 | mV | schematic |
| offset_mismatch | tt sample 8 | 0.57479 | mV | schematic |
| offset_mismatch | tt sample 9 | 1.2843 | mV | schematic |
| offset_mismatch | tt sample 10 | 1.88639 | mV | schematic |
| offset_mismatch | tt sample 11 | 0.282426 | mV | schematic |
| offset_mismatch | tt sample 12 | 0.770321 | mV | schematic |
| offset_mismatch | tt sample 13 | 0.952993 | mV | schematic |
| offset_mismatch | tt sample 14 | 1.07456 | mV | schematic |
| offset_mismatch | tt sample 15 | 1.21799 | mV | schematic |
| offset_mismatch | tt sample 16 | 0.26711 | mV | schematic |
| offset_mismatch | tt sample 17 | 1.92476 | mV | schematic |
| offset_mismatch | tt sample 18 | 1.42327 | mV | schematic |
| offset_mismatch | tt sample 19 | 1.39816 | mV | schematic |
| offset_mismatch | tt sample 20 | 0.0916455 | mV | schematic |
| offset_before_trim | tt sample 1 | 5.51529 | mV | schematic |
| offset_before_trim | tt sample 2 | 13.5504 | mV | schematic |
| offset_before_trim | tt sample 3 | 20.5267 | mV | schematic |
| offset_before_trim | tt sample 4 | 14.491 | mV | schematic |
| offset_before_trim | tt sample 5 | 10.159 | mV | schematic |
| offset_before_trim | tt sample 6 | 24.2818 | mV | schematic |
| offset_before_trim | tt sample 7 | 9.5963 | mV | schematic |
| offset_before_trim | tt sample 8 | 9.39974 | mV | schematic |
| offset_before_trim | tt sample 9 | 2.34959 | mV | schematic |
| offset_before_trim | tt sample 10 | 19.903 | mV | schematic |
| offset_before_trim | tt sample 11 | 0.268698 | mV | schematic |
| offset_before_trim | tt sample 12 | 18.7652 | mV | schematic |
| offset_before_trim | tt sample 13 | 16.138 | mV | schematic |
| offset_before_trim | tt sample 14 | 13.9891 | mV | schematic |
| offset_before_trim | tt sample 15 | 5.05868 | mV | schematic |
| offset_before_trim | tt sample 16 | 11.4341 | mV | schematic |
| offset_before_trim | tt sample 17 | 16.3501 | mV | schematic |
| offset_before_trim | tt sample 18 | 9.33327 | mV | schematic |
| offset_before_trim | tt sample 19 | 40.3504 | mV | schematic |
| offset_before_trim | tt sample 20 | 4.33536 | mV | schematic |
| feedthrough | tt | 104.623 | dB | schematic |
| feedthrough | slow | 90.543 | dB | schematic |
| feedthrough | fast | 89.304 | dB | schematic |
| feedthrough_mismatch | tt sample 1 | 56.005 | dB | schematic |
| feedthrough_mismatch | tt sample 2 | 51.79 | dB | schematic |
| feedthrough_mismatch | tt sample 3 | 57.093 | dB | schematic |
| feedthrough_mismatch | tt sample 4 | 72.642 | dB | schematic |
| feedthrough_mismatch | tt sample 5 | 44.187 | dB | schematic |
| feedthrough_mismatch | tt sample 6 | 45.589 | dB | schematic |
| feedthrough_mismatch | tt sample 7 | 44.348 | dB | schematic |
| feedthrough_mismatch | tt sample 8 | 52.81 | dB | schematic |
| feedthrough_mismatch | tt sample 9 | 47.85 | dB | schematic |
| feedthrough_mismatch | tt sample 10 | 72.631 | dB | schematic |
| feedthrough_mismatch | tt sample 11 | 53.395 | dB | schematic |
| feedthrough_mismatch | tt sample 12 | 57.035 | dB | schematic |
| feedthrough_mismatch | tt sample 13 | 57.758 | dB | schematic |
| feedthrough_mismatch | tt sample 14 | 43.247 | dB | schematic |
| feedthrough_mismatch | tt sample 15 | 43.463 | dB | schematic |
| feedthrough_mismatch | tt sample 16 | 50.682 | dB | schematic |
| feedthrough_mismatch | tt sample 17 | 45.346 | dB | schematic |
| feedthrough_mismatch | tt sample 18 | 43.39 | dB | schematic |
| feedthrough_mismatch | tt sample 19 | 56.855 | dB | schematic |
| feedthrough_mismatch | tt sample 20 | 48.786 | dB | schematic |
| trim_range | tt | 56.0275 | mV | schematic |
| trim_range | slow | 64.2008 | mV | schematic |
| trim_range | fast | 46.7713 | mV | schematic |
| comparator_offset | tt, sigma of 40 samples | 0.8996256102287956 | mV | schematic |
| noise | tt | 13.0436 | nV/rtHz | schematic |
| noise | slow | 14.1608 | nV/rtHz | schematic |
| noise | fast | 12.1706 | nV/rtHz | schematic |
| model_thd | tt | 0.327767 | dB | schematic |
| model_thd | slow | 0.969127 | dB | schematic |
| model_thd | fast | 0.17683 | dB | schematic |
| logic_bench | tt | 0.0 |  | configured |
| logic_reset | tt | 0.0 |  | configured |
| flow_violations | tt | 0.0 |  | configured |
| flow_slack_slow | tt | 0.2904 | ns | configured |
| flow_slack_fast | tt | 0.123 | ns | configured |
| function_slow_hot | slow temp=95 | 9.53943 | % | schematic |
| function_fast_cold | fast temp=-40 | 10.3695 | % | schematic |
| offset_live_y | tt | 0.383523 | mV | schematic |
| offset_live_y | slow | 0.426784 | mV | schematic |
| offset_live_y | fast | 0.330189 | mV | schematic |
| offset_live_y_high_supply | slow vdd=3.6 | 0.433415 | mV | schematic |
| offset_zero_x | tt sample 1 | 1.79922 | mV | schematic |
| offset_zero_x | tt sample 2 | 7.21977 | mV | schematic |
| offset_zero_x | tt sample 3 | 9.36854 | mV | schematic |
| offset_zero_x | tt sample 4 | 1.63151 | mV | schematic |
| offset_zero_x | tt sample 5 | 4.18466 | mV | schematic |
| offset_zero_x | tt sample 6 | 9.24726 | mV | schematic |
| offset_zero_x | tt sample 7 | 2.0022 | mV | schematic |
| offset_zero_x | tt sample 8 | 2.11599 | mV | schematic |
| offset_zero_x | tt sample 9 | 3.89716 | mV | schematic |
| offset_zero_x | tt sample 10 | 1.52031 | mV | schematic |
| offset_zero_x | tt sample 11 | 7.02416 | mV | schematic |
| offset_zero_x | tt sample 12 | 6.82122 | mV | schematic |
| offset_zero_x | tt sample 13 | 0.33586 | mV | schematic |
| offset_zero_x | tt sample 14 | 4.53781 | mV | schematic |
| offset_zero_x | tt sample 15 | 10.6327 | mV | schematic |
| offset_zero_x | tt sample 16 | 9.59448 | mV | schematic |
| offset_zero_x | tt sample 17 | 0.974215 | mV | schematic |
| offset_zero_x | tt sample 18 | 4.99955 | mV | schematic |
| offset_zero_x | tt sample 19 | 12.9813 | mV | schematic |
| offset_zero_x | tt sample 20 | 5.18975 | mV | schematic |
| offset_negative_x | tt sample 1 | 3.7464 | mV | schematic |
| offset_negative_x | tt sample 2 | 14.1186 | mV | schematic |
| offset_negative_x | tt sample 3 | 18.9134 | mV | schematic |
| offset_negative_x | tt sample 4 | 2.22704 | mV | schematic |
| offset_negative_x | tt sample 5 | 9.10949 | mV | schematic |
| offset_negative_x | tt sample 6 | 18.1716 | mV | schematic |
| offset_negative_x | tt sample 7 | 4.19591 | mV | schematic |
| offset_negative_x | tt sample 8 | 4.79487 | mV | schematic |
| offset_negative_x | tt sample 9 | 6.46223 | mV | schematic |
| offset_negative_x | tt sample 10 | 1.17902 | mV | schematic |
| offset_negative_x | tt sample 11 | 13.7484 | mV | schematic |
| offset_negative_x | tt sample 12 | 14.366 | mV | schematic |
| offset_negative_x | tt sample 13 | 1.60975 | mV | schematic |
| offset_negative_x | tt sample 14 | 10.0935 | mV | schematic |
| offset_negative_x | tt sample 15 | 22.4546 | mV | schematic |
| offset_negative_x | tt sample 16 | 19.4037 | mV | schematic |
| offset_negative_x | tt sample 17 | 0.0276175 | mV | schematic |
| offset_negative_x | tt sample 18 | 11.3798 | mV | schematic |
| offset_negative_x | tt sample 19 | 24.5245 | mV | schematic |
| offset_negative_x | tt sample 20 | 10.4341 | mV | schematic |
| cal_exit_step | tt | 2.25683 | mV | schematic |
| cal_exit_step | slow | 1.65273 | mV | schematic |
| cal_exit_step | fast | 3.91939 | mV | schematic |
| cal_exit_step_fast_cold | fast temp=-40 | 3.36635 | mV | schematic |
| cal_exit_settling | tt | 5.61 | ns | schematic |
| cal_exit_settling | slow | 3.981 | ns | schematic |
| cal_exit_settling | fast | 6.446 | ns | schematic |
| cal_switch_resistance | tt | 105.996 | ohm | schematic |
| cal_switch_resistance | slow | 108.234 | ohm | schematic |
| cal_switch_resistance | fast | 106.581 | ohm | schematic |
| cal_switch_resistance_window | tt ydrop=1.25 | 126.541 | ohm | schematic |
| cal_switch_resistance_window | tt ydrop=1.35 | 91.0013 | ohm | schematic |
| cal_switch_resistance_window | slow ydrop=1.25 | 137.434 | ohm | schematic |
| cal_switch_resistance_window | slow ydrop=1.35 | 88.6266 | ohm | schematic |
| cal_switch_resistance_window | fast ydrop=1.25 | 122.045 | ohm | schematic |
| cal_switch_resistance_window | fast ydrop=1.35 | 94.558 | ohm | schematic |
| cal_switch_resistance_slow_hot | slow temp=95 ydrop=1.25 | 181.297 | ohm | schematic |
| cal_switch_resistance_slow_hot | slow temp=95 ydrop=1.3 | 151.441 | ohm | schematic |
| cal_switch_resistance_slow_hot | slow temp=95 ydrop=1.35 | 129.708 | ohm | schematic |
| bandwidth_slow_hot | slow temp=95 ydrop=1.25 | 3.63284 | GHz | schematic |
| bandwidth_slow_hot | slow temp=95 ydrop=1.3 | 3.86105 | GHz | schematic |
| bandwidth_slow_hot | slow temp=95 ydrop=1.35 | 4.04075 | GHz | schematic |
| gain_cold | tt temp=-40 | 1.06075 | V/V | schematic |
| gain_hot | tt temp=95 | 0.8874 | V/V | schematic |
| power_trim | tt | 23.1337 | mW | schematic |
| vce_max_window | tt temp=-40 vdd=3.6 ydrop=1.25 | 1.498 | V | schematic |
| vce_max_window | tt temp=-40 vdd=3.6 ydrop=1.35 | 1.575 | V | schematic |
| vce_max_window | tt temp=95 vdd=3.6 ydrop=1.25 | 1.4903 | V | schematic |
| vce_max_window | tt temp=95 vdd=3.6 ydrop=1.35 | 1.5902 | V | schematic |
| vce_max_window | slow temp=-40 vdd=3.6 ydrop=1.25 | 1.5349 | V | schematic |
| vce_max_window | slow temp=-40 vdd=3.6 ydrop=1.35 | 1.5751 | V | schematic |
| vce_max_window | slow temp=95 vdd=3.6 ydrop=1.25 | 1.4903 | V | schematic |
| vce_max_window | slow temp=95 vdd=3.6 ydrop=1.35 | 1.5901 | V | schematic |
| vce_max_window | fast temp=-40 vdd=3.6 ydrop=1.25 | 1.4751 | V | schematic |
| vce_max_window | fast temp=-40 vdd=3.6 ydrop=1.35 | 1.575 | V | schematic |
| vce_max_window | fast temp=95 vdd=3.6 ydrop=1.25 | 1.4906 | V | schematic |
| vce_max_window | fast temp=95 vdd=3.6 ydrop=1.35 | 1.5905 | V | schematic |
| saturation_window | tt temp=-40 vdd=3.0 ydrop=1.25 | 0.1952 | V | schematic |
| saturation_window | tt temp=-40 vdd=3.0 ydrop=1.35 | 0.1951 | V | schematic |
| saturation_window | slow temp=-40 vdd=3.0 ydrop=1.25 | 0.2084 | V | schematic |
| saturation_window | slow temp=-40 vdd=3.0 ydrop=1.35 | 0.2083 | V | schematic |
| saturation_window | fast temp=-40 vdd=3.0 ydrop=1.25 | 0.185 | V | schematic |
| saturation_window | fast temp=-40 vdd=3.0 ydrop=1.35 | 0.1848 | V | schematic |
| trim_range_margin | tt | 56.0275 | mV | schematic |
| trim_range_margin | slow | 64.2008 | mV | schematic |
| trim_range_margin | fast | 46.7713 | mV | schematic |
| trim_residual | tt | 0.446529 | mV | schematic |
| trim_residual | slow | 0.511811 | mV | schematic |
| trim_residual | fast | 0.37252 | mV | schematic |
| trim_drift_cold | tt sample 1 | 0.456061 | mV | schematic |
| trim_drift_cold | tt sample 2 | 0.0977023 | mV | schematic |
| trim_drift_cold | tt sample 3 | 0.489482 | mV | schematic |
| trim_drift_cold | tt sample 4 | 0.531147 | mV | schematic |
| trim_drift_cold | tt sample 5 | 0.378427 | mV | schematic |
| trim_drift_cold | tt sample 6 | 1.20416 | mV | schematic |
| trim_drift_cold | tt sample 7 | 0.484253 | mV | schematic |
| trim_drift_cold | tt sample 8 | 0.856184 | mV | schematic |
| trim_drift_cold | tt sample 9 | 0.609576 | mV | schematic |
| trim_drift_cold | tt sample 10 | 0.110189 | mV | schematic |
| trim_drift_cold | tt sample 11 | 0.248465 | mV | schematic |
| trim_drift_cold | tt sample 12 | 0.463796 | mV | schematic |
| trim_drift_cold | tt sample 13 | 0.392526 | mV | schematic |
| trim_drift_cold | tt sample 14 | 0.380174 | mV | schematic |
| trim_drift_cold | tt sample 15 | 1.04987 | mV | schematic |
| trim_drift_cold | tt sample 16 | 0.489858 | mV | schematic |
| trim_drift_cold | tt sample 17 | 0.267995 | mV | schematic |
| trim_drift_cold | tt sample 18 | 1.06274 | mV | schematic |
| trim_drift_cold | tt sample 19 | 0.955766 | mV | schematic |
| trim_drift_cold | tt sample 20 | 0.382339 | mV | schematic |
| trim_drift_hot | tt sample 1 | 0.101568 | mV | schematic |
| trim_drift_hot | tt sample 2 | 0.84388 | mV | schematic |
| trim_drift_hot | tt sample 3 | 0.103438 | mV | schematic |
| trim_drift_hot | tt sample 4 | 0.849449 | mV | schematic |
| trim_drift_hot | tt sample 5 | 0.786361 | mV | schematic |
| trim_drift_hot | tt sample 6 | 2.06512 | mV | schematic |
| trim_drift_hot | tt sample 7 | 0.186802 | mV | schematic |
| trim_drift_hot | tt sample 8 | 0.0956589 | mV | schematic |
| trim_drift_hot | tt sample 9 | 0.0674146 | mV | schematic |
| trim_drift_hot | tt sample 10 | 0.417587 | mV | schematic |
| trim_drift_hot | tt sample 11 | 0.809927 | mV | schematic |
| trim_drift_hot | tt sample 12 | 0.156604 | mV | schematic |
| trim_drift_hot | tt sample 13 | 0.551448 | mV | schematic |
| trim_drift_hot | tt sample 14 | 0.663388 | mV | schematic |
| trim_drift_hot | tt sample 15 | 0.439624 | mV | schematic |
| trim_drift_hot | tt sample 16 | 0.0291483 | mV | schematic |
| trim_drift_hot | tt sample 17 | 0.46248 | mV | schematic |
| trim_drift_hot | tt sample 18 | 0.326937 | mV | schematic |
| trim_drift_hot | tt sample 19 | 0.451489 | mV | schematic |
| trim_drift_hot | tt sample 20 | 0.497772 | mV | schematic |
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
| comparator_alternating | tt | 0.0 |  | schematic |
| comparator_alternating | slow | 0.0 |  | schematic |
| comparator_alternating | fast | 0.0 |  | schematic |
| level_up_delay | tt vdd=3.0 | 2.66077 | ns | schematic |
| level_up_delay | tt vdd=3.6 | 2.07448 | ns | schematic |
| level_up_delay | slow vdd=3.0 | 2.53938 | ns | schematic |
| level_up_delay | slow vdd=3.6 | 2.03479 | ns | schematic |
| level_up_delay | fast vdd=3.0 | 2.79351 | ns | schematic |
| level_up_delay | fast vdd=3.6 | 2.16906 | ns | schematic |
| level_up_swing | tt vdd=3.0 | 3.0 | V | schematic |
| level_up_swing | tt vdd=3.6 | 3.6 | V | schematic |
| level_up_swing | slow vdd=3.0 | 3.0 | V | schematic |
| level_up_swing | slow vdd=3.6 | 3.6 | V | schematic |
| level_up_swing | fast vdd=3.0 | 2.99999 | V | schematic |
| level_up_swing | fast vdd=3.6 | 3.6 | V | schematic |
| level_up_delay_slow_hot | slow temp=95 vdd=3.0 | 3.63353 | ns | schematic |
| level_up_delay_slow_hot | slow temp=95 vdd=3.6 | 2.87037 | ns | schematic |
| model_gain | tt | 0.668979 | % | schematic |
| model_gain | slow | 0.67857 | % | schematic |
| model_gain | fast | 0.647972 | % | schematic |
| model_gain_law | tt | 2.3403 | % | schematic |
| model_gain_law | slow | 0.670728 | % | schematic |
| model_gain_law | fast | 5.46018 | % | schematic |
| model_thd_low | tt | 0.798892 | dB | schematic |
| model_thd_low | slow | 1.221 | dB | schematic |
| model_thd_low | fast | 0.594836 | dB | schematic |
| eye_height_error | tt | 17.3729 | % | schematic |
| eye_rlm_error | tt | 0.0346964 |  | schematic |

## cal_switch

| check | status | seconds | items passed |
|---|---|---|---|
| lock | pass | 0.1 | 1 of 1 |
| drc | pass | 5.8 | 1 of 1 |
| lvs | pass | 0.7 | 1 of 1 |
| pex | pass | 0.7 | 1 of 1 |
| lef | n/a | 0.0 | 0 of 0 |
| spec | pass | 2.7 | 2 of 2 |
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
| lock | pass | 0.1 | 1 of 1 |
| drc | pass | 6.1 | 1 of 1 |
| lvs | pass | 0.6 | 1 of 1 |
| pex | pass | 0.6 | 1 of 1 |
| lef | n/a | 0.0 | 0 of 0 |
| spec | pass | 1.1 | 2 of 2 |
| rebuilt | n/a | 0.0 | 0 of 0 |
| goals | n/a | 0.0 | 0 of 0 |
| faults | n/a | 0.0 | 0 of 0 |

| check | item | status | text |
|---|---|---|---|
| lock | files | pass | 0 of 3 locked files are missing or changed |
| drc | load | pass | no violation |
| drc |  | note | density rules run only on cells with density = true |
| drc |  | note | antenna rules are not run |
| lvs | load | pass | 13 devices and 7 ports match |
| pex | load | pass | 266.4 fF and 0 resistors of wiring in build/signoff/load/netlists/load.spice |
| pex |  | note | wire resistance is extracted only where parasitics = "rc" |
| lef |  | note | no block is handed over with a LEF |
| spec | load_bandwidth | pass | 3.48827 GHz (at least 3) at slow; 3 values from 3.4883 to 3.9364 |
| spec | corners | pass | tt, slow, fast |
| spec |  | note | decks with kit devices that are in no layout: load_alone (1) |
| spec |  | note | mismatch was not simulated |
| rebuilt |  | note | no [[rebuilt]] view is listed |
| goals |  | note | no [[goal]] has a bound |
| faults |  | note | no [[fault]] is listed for this run |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| load_bandwidth | tt | 3.71138 | GHz | layout |
| load_bandwidth | slow | 3.48827 | GHz | layout |
| load_bandwidth | fast | 3.9364 | GHz | layout |

## xconv

| check | status | seconds | items passed |
|---|---|---|---|
| lock | pass | 0.0 | 1 of 1 |
| drc | pass | 5.5 | 1 of 1 |
| lvs | pass | 1.3 | 1 of 1 |
| pex | pass | 1.2 | 1 of 1 |
| lef | n/a | 0.0 | 0 of 0 |
| spec | pass | 2.7 | 2 of 2 |
| rebuilt | n/a | 0.0 | 0 of 0 |
| goals | n/a | 0.0 | 0 of 0 |
| faults | pass | 12.7 | 1 of 1 |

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
