# core: the twin half cells lost bandwidth on the extracted core

The first drawing of the twin-half-cell core kept the zero capacitor of the single core, split into two 5 × 10 µm MIM capacitors (half the capacitance across twice the Ry). On the schematic the Y response reached 4.82 GHz at tt. With the extracted core and the 8-follower load it fell to 3.28 GHz at tt and 2.34 GHz at the slow, hot crossing (ss, wcs, 95 °C, 3.0 V, Y common mode vcc − 1.25 V), against 4.75 and 3.63 GHz for the single core. The peaking was only 0.03 dB, so the zero was no longer doing its work.

Each half's diode pair carries half the current of the shared pair, so the log nodes (emit_pa, emit_na, emit_pb, emit_nb) have twice the impedance, while each still carries about 190 fF of extracted wiring, as the shared pair's nodes did. The zero across Ry must therefore sit lower than before.

With the MIM area changed in the extracted netlist and the schematic alike, `signoff sim` of the ac_y bench gave:

| MIM per half | tt (GHz) | slow, hot crossing (GHz) | peaking at slow (dB) |
|---|---|---|---|
| 5 × 10 µm | 3.28 | 2.34 | 0.04 |
| 6.5 × 10 µm | 3.81 | 2.73 | 0.04 |
| 7.5 × 10 µm | 4.11 | 2.96 | 0.38 |
| 10 × 10 µm | | 3.40 | 1.43 |

The core now uses 7 × 10 µm in each half. Redrawn and extracted, the ac_y bench gives 3.92 GHz at tt, 4.28 GHz at slow with 0.18 dB of peaking, 3.51 GHz at fast, and 2.83 GHz at the slow, hot crossing.
