# cal_switch: the series gates were 600 ohm at slow

With the Y common mode at vcc - 1.2 V, the NMOS halves of the cal gates (2u) hardly conducted, because body effect puts their threshold near the 1.2 V of gate drive, so the 24u PMOS halves set the resistance. A probe deck that read the DC drop of the Y base current across the gate gave 597 ohm at slow (ac_y, slow). Scaling the whole gate does not help, because its own drain capacitance on the Y base scales with it.

The Y common mode is now vcc - 1.3 V and every NMOS half is 48u (ng = 8) beside the 24u PMOS. The extra 0.1 V of gate drive lets the NMOS carry most of the current. These probes ran at slow with the earlier 10u x 10u MIM zero in the core:

| Y common mode | NMOS | PMOS | gate (ohm) | bandwidth (GHz) |
|---|---|---|---|---|
| vcc - 1.2 V | 2u | 24u | 597 | 5.10 |
| vcc - 1.3 V | 2u | 24u | 663 | 4.80 |
| vcc - 1.4 V | 2u | 24u | 755 | 4.44 |
| vcc - 1.3 V | 24u | 24u | 247 | 6.69 |
| vcc - 1.3 V | 48u | 24u | 144 | 7.41 |
| vcc - 1.35 V | 48u | 24u | 122 | 7.90 |

A lower common mode raises the Y pair's Vce by the same amount. With vcc - 1.3 V the headroom bench gives 1.54 V at 3.6 V and 95 C on XQyn1, against the 1.6 V limit of the specification, so vcc - 1.35 V would leave too little margin.

The ac_y bench now prints the gate's resistance as cal_switch_ohm. With the final switch (both bases fed through mirrored gates, see cal_switch-exit-step.md), a 7u x 7u MIM zero and 20 fF of wiring on each Y base, it gives:

| corner | cal_switch_ohm | bw_ghz | peaking_db |
|---|---|---|---|
| tt | 132.5 | 4.31 | 0.17 |
| slow | 144.1 | 4.57 | 0.32 |
| fast | 126.7 | 4.04 | 0.15 |

The gates were later widened to 72u NMOS beside 12u PMOS for the Y common-mode window, with a buffer on each cal line (see cal_switch-overlap-lost.md).
