# level_up: the falling edge is set by the weak loads

The first cut took out from nodea through an inverter that tripped near vcc/2. When in falls, nodeb is pulled down quickly, but nodea then rises only through a cross-coupled PMOS of w = 0.5 um and l = 3 um, which must stay weak so that the pull-downs win at slow, -40 C, vcc = 3.6 V and vlogic = 1.08 V. Into the trim DAC's MSB pair the falling edge took 4.64 ns at tt and 3.0 V, against 5 ns (a quarter of the clock period).

The output inverters now trip near a third of vcc (NMOS 8u, PMOS 2u), so the slow rise of nodea is cut short. The level_up bench gives 4.09 ns at tt and 3.0 V, 3.85 ns at slow and 3.0 V, and 4.26 ns at fast (95 C) and 3.0 V. The rising edge went from 0.23 to 0.37 ns. At the weakest point (slow, -40 C, 3.6 V, 1.08 V) the shifter switches rail to rail.
