# benches: the whole-circuit operating point fails on the extracted core

With the drawn core extracted, the cal bench at tt stopped before its first time point: "Transient op failed, timestep too small", with the trouble reported at one of the core's npn13G2 instances (cal bench, tt, first run on the extracted core). The same deck on the schematic, and the thd deck at fast on the extracted core, had passed. Every supply of the whole-circuit decks ramps up from 0 V, and ngspice's gmin and source stepping do not settle the self-heating HBTs at zero current in the larger extracted matrix.

The whole-circuit decks (top, cal, cal_live, grid, thd) now start the transient with uic. At t = 0 every source is 0 V, so the all-zero state that uic sets is the circuit's true operating point, and the figures do not depend on the change: the cal bench on the extracted core then gave a trim time of 385.3 ns and 0.32 mV of offset after the trim at tt.
