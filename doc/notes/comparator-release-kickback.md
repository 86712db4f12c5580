# comparator: kickback at the strobe's release made the cal exit step

At fast, −40 °C and 3.6 V the cal bench read a step of 19.3 mV at cal exit against the 20 mV row (cal_exit_step_fast_cold), and the same step with the cal gates held still (see cal_switch-exit-step-comparator.md). The controller releases strobe on the clock edge that lowers cal. The comparator's tail turns off and its precharge lifts the latch nodes to vcc, so the drains of the input pair rise and pull the gates up through their gate-drain capacitance. The gates (gp, gn) rose by 640 and 580 mV, unequally because the latch had decided one way, and that charge went back through the 1 kΩ isolation resistors into the follower outputs.

A 1 pF cap_cmim from each gate to vss now takes that charge. The isolation resistor and the capacitor settle in a few nanoseconds, well inside the 20 ns between a trial and its decision. The cal bench at fast, −40 °C (no mismatch) gave:

| filter capacitor at each gate | glitch_mv |
|---|---|
| none | 19.31 |
| 0.5 pF (18 × 18 µm) | 6.27 |
| 1 pF (26 × 26 µm) | 3.37 |

The alternating bench at fast and slow still gave no wrong decision with 1 pF.
