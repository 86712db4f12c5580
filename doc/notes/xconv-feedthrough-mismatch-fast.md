# X converter: feedthrough over the mismatch samples at fast

`make mismatch` ran the cal bench over the 20 fixed-seed samples at slow and fast (doc/runs/mismatch_cal.md). The Y feedthrough at X = 0 was 33.27 dB on fast sample 15, below the specification's 34 dB, and 35.53 dB worst at slow. The same sample is also the worst at tt in CI (34.47 dB).

A probe deck of the analog top on one fast mismatch draw, with the code held at 64 and 0 V meters in the X tails, gave 32.8 dB of feedthrough. The X tails' current difference at X = 0 was 29.7 µA against 1.43 mA at +FS, which alone accounts for 33.6 dB. The voltage across Rx was 2.52 mV, so twice the current through Rx equals that difference and the tail sinks are matched. The X offset therefore comes from the X pair's ΔVbe, about 4.2 mV on that draw. The kit draws one 10% saturation-current error for each npn13G2 instance whatever its size, so the pair's ΔVbe falls only with the number of instances (16 a side now).

Not mended yet. 32 instances a side would cut that term by 1/√2, and 64 by half, at 16 or 48 more npn13G2 instances in every run of the analog top, which the CI time does not yet allow. The row stays open in signoff/pending with no recorded attempt.
