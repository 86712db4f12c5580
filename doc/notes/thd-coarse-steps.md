# thd: steps of up to 500 ps under the tone read 3 dB too high

The THD bench now trims first, so it runs for 1.17 us. With one step limit of 500 ps for the whole run, the 100 MHz tone was sampled about every 150 ps and at most every 480 ps over the four cycles that are read, and the post step's linear interpolation onto its uniform grid added its own harmonics. The bench read -48.5 dBc at tt, while the code-64 bench without the trim read -51.4 dBc on the same circuit (thd, tt).

A pulse source that drives nothing now forces breakpoints under the tone and leaves the trim at up to 500 ps a step. With corners every 50 ps the bench read -51.255 dBc at tt after the trim, and with corners every 100 ps -51.257 dBc in 107 s instead of 160 s of wall time, so the bench keeps 100 ps.
