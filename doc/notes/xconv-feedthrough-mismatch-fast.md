# X converter: feedthrough over the mismatch samples at fast

`make mismatch` ran the cal bench over the 20 fixed-seed samples at slow and fast (doc/runs/mismatch_cal.md). The Y feedthrough at X = 0 was 33.27 dB on fast sample 15, below the specification's 34 dB, and 35.53 dB worst at slow. The same sample was also the worst at tt in the CI run of commit e54838d (34.47 dB).

A probe deck of the analog top on one fast mismatch draw, with the code held at 64 and 0 V meters in the X tails, gave 32.8 dB of feedthrough. The X tails' current difference at X = 0 was 29.7 µA against 1.43 mA at +FS, which alone accounts for 33.6 dB. The voltage across Rx was 2.52 mV, so twice the current through Rx equals that difference and the tail sinks are matched. The X offset therefore comes from the X pair's ΔVbe, about 4.2 mV on that draw. The kit draws one 10% saturation-current error for each npn13G2 instance whatever its size, so the pair's ΔVbe falls only with the number of instances (16 a side in that build).

The X pair now has 32 instances a side (attempt 1). `signoff sim benches/extra.toml cal --corner fast` and `--corner slow` over the 20 samples then gave 38.6 and 41.5 dB worst feedthrough, and 3.06 and 2.56 mV worst offset after trim. The samples are new draws, because the draws follow the device order. The 32 extra instances cost about 8% more CPU time in a cal run at tt. doc/runs/mismatch_cal.md and doc/runs/mismatch_thd.md still hold the runs with 16 a side.
