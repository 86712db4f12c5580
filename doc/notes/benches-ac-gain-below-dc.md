# benches: ngspice's AC gain sits 0.3 dB below the DC gain

At tt with X at +FS, the analog top's gain from Y is 1.0366 V/V from a DC sweep of ±20 mV (gain_x bench of `make curves`), 1.0365 from the model bench's DC sweep and from a 1 MHz, 10 mV transient, and a Y step settles to 1.034 within 20 ns. ngspice's AC analysis of the same circuit gives 0.9998 V/V from 1 Hz to 1 MHz. The AC run of the model bench then rises by about 1.6% between 1 and 60 MHz.

The difference is taken to be the npn13G2 self-heating. In a DC sweep and in a slow transient the hotter side of the Y pair takes more current, which lowers the Y converter's effective resistance (doc/notes/model-self-heating.md), and the AC analysis does not reproduce that gain at low frequency. Why the linearised thermal network behaves so in ngspice was not traced.

The ac_y bench refers its −3 dB point to the AC gain at 1 MHz. Referred to the DC gain, which is 0.31 dB higher at tt, the −3 dB point moves from 4.54 to 4.32 GHz at tt on the curves run, and from 3.99 to 3.77 GHz at fast if the same 0.31 dB holds there (the DC gain at fast was not swept). Both stay well above the 2 GHz limit, so the bench is left as it is. The ac_y bench's gain_db figure is not a DC gain and no row judges it.

The error model takes its low-frequency gain from the DC sweeps and fits its poles to the AC run from 200 MHz up only.

With selft = 0 on every npn13G2 instance the AC run and the DC slope agree. On the top at tt, +FS X and code 64 (the model bench's deck on the drawn blocks), a ±10 mV DC sweep of Y gave a slope of 0.9833 and the AC run at 1 Hz 0.9466 with self-heating on, and 0.9662 and 0.9662 with selft = 0. At 1 Hz the small-signal gain must equal the DC slope, so ngspice's AC run mishandles the thermal node's coupling. The model bench therefore reads the transistors' gain at 1 MHz from that ±10 mV sweep (transistor_gain_1mhz), and prints the AC run's value beside it as transistor_ac_gain_1mhz.
