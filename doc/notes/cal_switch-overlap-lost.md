# cal_switch: larger gates on the level shifter lost the make-before-break order

The gates were widened to 72u NMOS and 12u PMOS so that a series gate stays near 180 Ω at slow and 95 C with the Y common mode at vcc - 1.25 V (it was 225 Ω with 48u and 24u). Driven straight from the level shifter, with the shunt copy on yp added, cal then carried about 1.7 times its former gate width. The shifter's 2u output PMOS raised it in 2.2 ns at slow (10% to 90%) instead of 1.4 ns, so the NMOS of the closing gate reached full gate drive after the NMOS of the opening gate had left it. A probe deck with the shifter, the switch and 50 Ω Y sources measured the overlap from the closing line reaching vcc - 0.3 V to the opening line leaving it:

| switch | corner | overlap at cal entry | overlap at cal exit |
|---|---|---|---|
| 48u and 24u, straight from the shifter | slow | 0.29 ns | 0.32 ns |
| 48u and 24u, straight from the shifter | fast, -40 C | -0.04 ns | 0.03 ns |
| 72u and 12u, straight from the shifter | slow | -0.57 ns | 0.16 ns |
| 72u and 12u, straight from the shifter | fast, -40 C | -0.53 ns | -0.06 ns |
| 72u and 12u, through the buffers | slow | 1.06 ns | 1.20 ns |
| 72u and 12u, through the buffers | fast, -40 C | 0.61 ns | 0.74 ns |

Even the first switch had no overlap left at fast, -40 C. A two-stage buffer on each shifter output now drives the gates. It keeps the shifter's order (each output rises early and falls late), adds to it with a low first-stage threshold, and gives both lines the same edges, 0.65 ns at fast, -40 C and about 1 ns at slow.
