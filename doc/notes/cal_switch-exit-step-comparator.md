# cal_switch: the exit step at fast, -40 C comes from the comparator

At fast, -40 C and 3.6 V the cal bench reads a step of about 19.3 mV at cal exit, against the 20 mV row. Equal edges on both cal lines and matched injection on ycp and ycn were meant to give this case room, but they cannot, because the step is not made by the switch. The controller lowers strobe at the same clock edge as cal. When the comparator's tail turns off and its precharge pulls the latch nodes to vcc, the input pair (200 µm² each) draws charge through the 1 kΩ isolation resistors. At fast, -40 C the comparator's gates (gp, gn) rise by 640 mV and 580 mV, the follower outputs by 73 mV and 54 mV, and outp - outn peaks at 19 mV about 1 ns after strobe_h has fallen, while coll_p - coll_n stays within 1 mV.

A probe run with the series gates held closed and no shunt, so that nothing in the switch moves at cal exit, gives the same step (cal bench, no mismatch):

| corner | glitch_mv, gates held | glitch_mv, drawn switch |
|---|---|---|
| tt | 4.73 | 4.77 |
| slow | 2.54 | 2.46 |
| fast | 8.77 | 8.85 |
| fast, -40 C | 19.03 | 19.31 |

The switch's own share was taken as the difference between the output of a run and that of the held-gate run. With the first gates (48u NMOS, 24u PMOS, driven straight from the level shifter) it was 4.3 mV to 4.7 mV at the three corners and 7.9 mV at fast, -40 C. Most of it was ycp - ycn at the hand-over: yn carried one terminal of three gates and yp of one, so the injected charge moved yn more than yp, and ycp followed yp when its series gate took over. A shunt copy with both ends on yp balances the two inputs, and the share is now 1.6 mV to 2.8 mV at the three corners and 3.4 mV at fast, -40 C, about 1 ns ahead of the comparator's peak.

Room for the row therefore has to come from the comparator (less charge drawn through the isolation resistors at the strobe's release) or from the controller (the last strobe released a clock cycle before cal falls, so that its kickback has settled before the bench's window opens 2 ns ahead of the cal edge).
