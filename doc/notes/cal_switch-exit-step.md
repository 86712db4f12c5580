# cal_switch: a 345 mV output step at cal exit

With the first switch, the cal bench (tt) read a peak of 344.6 mV at the output when cal fell, at the same clock edge as done, and the output took 7.05 ns to come back within 1 mV. Each level shifter drives one output fast and the other in about 4 ns. The NMOS halves of the gates did not conduct at a Y common mode of vcc - 1.2 V, so the PMOS of the series gate closed on the slow edge while the shunt's PMOS opened on the fast one, and ycp floated for about 4 ns. The gates on ycn (the always-on yn gate and the open dummy) had static gates, so only ycp took the charge of the switching gates.

Three changes mend it:

- The NMOS halves now carry the current (see cal_switch-gate-resistance.md). They switch on the fast rising edge of cal_h or cal_hb, so the gate that closes does so before the other opens, at entry and at exit.
- ycn is fed from yn through a series gate and a shunt copy that switch with the same edges and sizes as the two gates on ycp, so the charge they inject into the two bases is equal.
- The controller lowers cal one clock cycle before it raises done.

The cal bench now prints the step and its settling from the fall of cal:

| corner | glitch_mv | settle_ns | exit_lead_ns |
|---|---|---|---|
| tt | 4.77 | 7.08 | 20.0 |
| slow | 2.83 | 6.67 | 20.1 |
| fast | 8.92 | 7.37 | 20.0 |

The step left is about 4 mV and lasts as long as the slow edge of the level shifter. The step at cal entry is near 4 mV at tt, at 706 ns in the same run. It is not printed as a figure.

The switch was later given a buffer on each cal line and a shunt copy on yp, and the step that remains at fast, -40 C comes from the comparator (see cal_switch-exit-step-comparator.md).
