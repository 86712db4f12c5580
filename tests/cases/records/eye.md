# PAM4 eye at 10 GBd after the trim

Written by benches/extra_report.py from the run `make eye` of 2026-12-24. Rows that are not met are printed as such.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model against transistors on the smallest inner eye | at most 10 | 24.7 | % | fast | 8.9 | 24.7 | missed on the schematic |

Every figure that the eye bench printed, one column for each run:

| figure | fast | slow | tt |
|---|---|---|---|
| transistor_eye_height_mv | 46.1 | 64.2 | 56.5 |
| model_eye_height_mv | 34.7 | 58.5 | 46.8 |
| eye_height_error_pct | 24.7 | 8.9 | 17.1 |
| transistor_rlm | 0.924 | 0.928 | 0.925 |
| model_rlm | 0.961 | 0.958 | 0.96 |

The signoff sim run ended with exit status 1.
