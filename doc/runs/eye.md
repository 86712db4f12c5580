# PAM4 eye at 10 GBd after the trim

Written by benches/extra_report.py from the run `make eye` of 2026-12-24. Rows that are not met are printed as such.
Simulated from the extracted layout: cal_switch, core, load, xconv. From the schematic: bias, comparator, level_down, level_up, trim_dac. The status column says 'on the schematic' whenever any block is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model against transistors on the smallest inner eye of 10 GBd PAM4 after the trim, 400 mVppd on Y with 24 ps edges, X at +FS, 100 fF on each output | at most 10 | 24.675 | % | fast | 8.8991 | 24.675 | missed on the schematic |
| model against transistors on the ratio of level mismatch (IEEE 802.3, 120D.3.1.2) of the same eye | at most 0.01 | 0.037026 |  | fast | 0.030502 | 0.037026 | missed on the schematic |

| row | least | greatest | unit | netlist | each run |
|---|---|---|---|---|---|
| eye_height_error | 8.899 | 24.67 | % | schematic | tt 17.37, slow 8.899, fast 24.67 |
| eye_rlm_error | 0.0305 | 0.03703 |  | schematic | tt 0.0347, slow 0.0305, fast 0.03703 |

Every figure that the eye bench printed, one column for each run:

| figure | fast | slow | tt |
|---|---|---|---|
| transistor_eye_height_mv | 46.112 | 64.2266 | 56.4824 |
| model_eye_height_mv | 34.734 | 58.511 | 46.6698 |
| eye_height_error_pct | 24.6747 | 8.89911 | 17.3729 |
| transistor_rlm | 0.924185 | 0.927624 | 0.925205 |
| model_rlm | 0.961212 | 0.958126 | 0.959902 |
| rlm_error | 0.0370263 | 0.0305024 | 0.0346964 |
| trim_code | 64 | 64 | 64 |
| trim_ns | 385.278 | 385.265 | 385.272 |

The signoff sim run ended with exit status 1.
