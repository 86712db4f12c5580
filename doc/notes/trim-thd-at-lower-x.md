# Trim: THD after the +FS trim grows as X falls

After the start-up trim at +FS, the THD at 100 MHz with 400 mVppd on Y is within −40 dBc at FS on every transistor sample and every model die, but it misses at FS/2 on some dies and at FS/4 on nearly half of them.

| X after the trim | transistors, 20 samples at tt | model, 500 dies, tt | model, slow | model, fast |
|---|---|---|---|---|
| FS | worst −45.13 dBc, 0 above −40 dBc | worst −44.01 dBc, 0 above | −45.28, 0 | −41.79, 0 |
| FS/2 | worst −39.85 dBc, 3 above −40 dBc (samples 9, 12 and 14) | worst −35.61 dBc, 32 above | −35.83, 26 | −35.13, 40 |
| FS/4 | not run | worst −27.07 dBc, 233 above | −27.19, 228 | −26.93, 248 |

The transistor figures are the thd bench over the 20 mismatch samples at tt on the extracted core, `make mismatch` at FS and `make thd-half-x` at FS/2 (x_after = 0.1, 4907 s of CPU for 21 runs, exit status 1 because the row misses). At FS/2 the samples range from −50.25 to −39.85 dBc with a mean of −45.27 dBc, against a mean of −45.55 dBc over the model's dies at tt. The model figures are benches/records.py on the committed law with the parameters of build/extra/model, each corner's trim parameter file and model.mismatch with every resistor's kit statistics (build/work/trim/head/records.md, 821 s of CPU).

## Cause

The trim moves the diode bases, which nulls the offset at +FS in the log domain. What it leaves are the quads' mismatch against each other and the Y pair's current-domain offset, both of which sit inside the quads' tanh and make second harmonic. That harmonic does not shrink with X, while the fundamental does, so the THD rises as X falls.

## Fix

No change is made here. The planned twin half cells give each quad its own diode pair and trim, which removes the quad-against-quad share, and size the Y pair halves, followers, RL and comparator for what remains. Until they are built the records print THD after the trim against X at every corner, with FS/2 and FS judged against −40 dBc and FS/4 printed only.
