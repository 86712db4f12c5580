# core: a 10u x 10u MIM zero across Ry peaks at slow

The MIM capacitor across Ry (cap_cmim 10u x 10u, about 150 fF) adds to the zero that the Y tails' drain capacitance already makes. With the old 600 ohm cal gates it gave 5.10 GHz and 0.76 dB of peaking at slow. Once the cal gates fell to 144 ohm, the same capacitor gave 7.41 GHz and 1.15 dB at slow, over the 1 dB limit (ac_y probe at slow, Y common mode vcc - 1.3 V). The zero then sits below the poles that it was meant to cancel.

The capacitor is now 7u x 7u. These probe runs used the 48u/24u gates at vcc - 1.3 V, with the earlier switch that had a static dummy on ycn:

| MIM | slow (GHz, dB) | tt (GHz, dB) | fast (GHz, dB) |
|---|---|---|---|
| none | 3.54, 0.17 | | |
| 5u x 5u | 4.15, 0.17 | | |
| 7u x 7u | 5.10, 0.21 | 4.71, 0.15 | 4.34, 0.14 |
| 8u x 8u | 5.82, 0.41 | 5.31, 0.15 | 4.79, 0.14 |
| 10u x 10u | 7.41, 1.15 | | |

With the final switch and 20 fF of wiring on each Y base, 7u x 7u gives 4.31, 4.57 and 4.04 GHz with 0.17, 0.32 and 0.15 dB of peaking at tt, slow and fast (ac_y).

About 0.17 dB of the peaking figure at slow is not a high-frequency peak. The gain at 1 MHz, where the bench takes its reference, is 0.17 dB below the gain at 100 MHz, which is the transistors' self-heating. The Y tails keep w = 500u and l = 2u, because they mirror 25 units of the bias cell's 20u/2u reference and must carry the same current as the X tails.

## On the extracted core

The 7u x 7u capacitor was sized on the schematic. With the drawn core extracted (about 1.2 pF of wiring) and the emitter wires added, the same capacitor gave 3.25, 3.60 and 2.97 GHz with 0.14, 0.16 and 0.14 dB of peaking at tt, slow and fast (ac_y). The wiring adds poles that the schematic does not have, so the zero now sits above them. The capacitor is back at 10u x 10u, sized on the extracted core: 4.54, 5.05 and 3.99 GHz with 0.14, 0.25 and 0.14 dB of peaking (ac_y on the extracted core), where 12u x 12u peaks by 1.27 dB at slow.
