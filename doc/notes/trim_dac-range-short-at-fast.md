# trim_dac: range short of 42 mV at fast

With Rb moved to rsil (w=4u l=14.3u, 27 ohm) and the first DAC (1.8 uA per code, 229 uA in all), the dac bench gave a range of 45.6 mV at tt, 48.8 mV at slow and 40.4 mV at fast. The range goes as Rb·Idac/VT. rsil follows VT over temperature, so the spread comes from the resistor corners, and bcs rsil (6.02 ohm/sq against 7) sets the minimum at fast.

The DAC unit is now w=2.8u l=4u. It carries about twice the current (about 3.6 uA per code, judged from the range and the two Rb values) with the same gate area, so the charge that iref must put on nbias at start-up does not grow. Rb is now w=8u l=16u, 15 ohm, so Rb·Idac is 11% above the first cut, which leaves the fast corner 2.4 mV of margin. The dac bench now gives the figures below.

| figure | tt | slow | fast | fast at 3.0 V |
|---|---|---|---|---|
| range (mV) | 50.6 | 54.6 | 44.4 | 43.9 |
| mean step (mV) | 0.80 | 0.87 | 0.70 | 0.70 |
| step at the MSB carry (mV) | 0.78 | 0.82 | 0.70 | 0.68 |
| half-step residual (mV) | 0.40 | 0.44 | 0.35 | 0.35 |

The residual stays below 0.6 mV at the largest step (slow). The extra DAC current costs 0.8 mW at tt.

## Typical transistors with bcs resistors

The crossing run (`make crossings`) gave 41.8 mV of range with typical transistors and bcs resistors at 27 C, below the 42 mV row, where the fast corner gave 44.0 mV. The 20 mismatch samples at tt also spread wider than the first build's (offset before trim up to 46.2 mV, 17.2 mV rms, cal bench), so one draw already sat beyond the fast corner's range. Rb is now rsil w = 8u, l = 19u (17.7 ohm): the range is 58.7, 63.2 and 51.5 mV at tt, slow and fast, 48.9 and 68.5 mV with bcs and wcs resistors, and the largest half-step residual is 0.55 mV with wcs resistors (dac bench). The input noise rose to 13.1, 14.2 and 12.1 nV/rtHz (noise bench on the extracted core).
