# load: the fast, cold crossing misses the function row with all-rppd RL

RL is all rppd again, as the specification names the loads, and its length is set for a best-fit K of 5.0 /V on the grid at tt (grid bench: 5.129 with 256 Ω, 5.0 with 250 Ω). rppd is nearly flat with temperature, so nothing opposes the converters' re share. The tails come from the fixed iref, so the gain also moves as 1/R with the resistor corner. At ff with bcs resistors, −40 °C and 3.6 V both effects raise the gain, and at ss with wcs resistors, 95 °C and 3.0 V both lower it.

The top bench ran at tt and at both crossings (`signoff sim signoff/apace_quad.toml top --corner fast --at temp=-40`, and `--corner slow --at temp=95`), on the extracted core with the other blocks on the schematic, before the X converter and the load were drawn. The function row allows 10% of the 200 mV full-scale output, which at the (±0.8 FS, ±0.8 FS) points is a gain error of 15.6%.

| attempt | tt (%) | ff, bcs, −40 °C, 3.6 V (%) | ss, wcs, 95 °C, 3.0 V (%) | slow, 95 °C bandwidth (GHz) |
|---|---|---|---|---|
| 1. RL 250 Ω, K = 5.0 at tt | 0.50 | 10.84 (149.6 mV at the +,+ point) | 9.31 | 3.27 |
| 2. m_x lowered from 0.7 to 0.5 (Rx 280 Ω), RL 349 Ω | 1.34 | 12.12, about 10.6 with K scaled to 5.0 | 7.70, about 8.6 with K scaled to 5.0 | 2.52 |
| 3. RL 1.2% shorter, K = 4.94 at tt | 1.23 | 9.99 | 9.95 | 3.27 |

Attempt 2 lowers the X converter's re share and its compression at full scale, which move with temperature. Its RL was not rerun at K = 5.0, so its crossing figures are scaled by the 2.1% gain excess that it showed at tt. It gains only about 0.2% at the cold crossing and costs a quarter of the bandwidth at the slow, hot crossing. Attempt 3 meets both crossings only by 0.01 to 0.05%, by centring the gain between them rather than on the law at tt, and still leaves the tt gain 1.2% low. Neither was kept.

The design keeps attempt 1. With the X converter, the load and the cal switch drawn, `make crossings` gives 10.37% at ff, bcs, −40 °C, 3.6 V and 11.70% at 3.0 V, and 9.54% at ss, wcs, 95 °C, 3.0 V (doc/runs/crossings.md). The row function_slow_hot holds at its crossing, and function_fast_cold stays listed in signoff/pending with its figure. A gain that holds over both crossings needs tail currents that follow the resistor sheet and fall with temperature by about 0.15 %/K, which a fixed bench reference does not give. A gain-control loop around the block absorbs the drift in use.
