# level_up: the falling edge is set by the weak loads

The first cut took out from nodea through an inverter that tripped near vcc/2. When in falls, nodeb is pulled down quickly, but nodea then rises only through a cross-coupled PMOS of w = 0.5 um and l = 3 um, which must stay weak so that the pull-downs win at slow, -40 C, vcc = 3.6 V and vlogic = 1.08 V. Into the trim DAC's MSB pair the falling edge took 4.64 ns at tt and 3.0 V, against 5 ns (a quarter of the clock period).

The output inverters now trip near a third of vcc (NMOS 8u, PMOS 2u), so the slow rise of nodea is cut short. The level_up bench gives 4.09 ns at tt and 3.0 V, 3.85 ns at slow and 3.0 V, and 4.26 ns at fast (95 C) and 3.0 V. The rising edge went from 0.23 to 0.37 ns. At the weakest point (slow, -40 C, 3.6 V, 1.08 V) the shifter switches rail to rail.

## Slow and hot

The crossing run (`make crossings`) took the same shifter to slow devices at 95 C, which no sign-off corner reaches. The falling edge took 5.51 ns at 3.0 V and 4.25 ns at 3.6 V, because the 0.5u/3u cross-coupled PMOS is weakest there. The loads are now 0.5u/2u: the worst edge is 3.63 ns at slow, 95 C and 3.0 V, and the output still swings rail to rail at slow, -40 C, 3.6 V and vlogic 1.08 V (level_up bench at the crossings slow_hot_low, slow, fast_cold_high and tt). The row level_up_delay_slow_hot now holds that crossing in CI.
