# core: split-collector Y pair adds partition noise

The twin half cells can take their Y currents from one Y pair whose collectors are split between the halves, or from two Y pair halves with their own Ry and tails. The split pair was drawn first (8 instances a side, 4 collectors to each half, one 280 ohm Ry, two 1.25 mA tails), because its offset and its noise are common to both halves. Both variants were then simulated at tt on the schematic core, before the load was enlarged (4 followers a side), with `signoff sim` of the ac_y and noise benches:

| variant | input noise at +FS | at FS/2 | Y input capacitance at 100 MHz | bandwidth |
|---|---|---|---|---|
| one Y pair, split collectors | 19.6 nV/rtHz | 35.8 nV/rtHz | 372 fF | 4.97 GHz |
| two Y pair halves, 8 a side each | 17.4 nV/rtHz | 31.2 nV/rtHz | 388 fF | 4.90 GHz |

The split pair was the noisier one. Degeneration by Ry suppresses the shot noise of a pair's emitter current, but it does nothing for the way a fixed emitter current divides between two collector groups, so each half receives the full partition noise of its share, uncorrelated with the other half. The input capacitance, which is set mostly by the cal switch's gates, differs by 4%.

The core therefore uses two Y pair halves (Ry 560 ohm and 0.625 mA tails in each). Each half's offset (about 1.3 mV sigma for 8 a side) is then independent, which is the term that the trims cannot remove and that sets the second harmonic at low X. The split pair would have made that term common to both halves, and its collector-split error is a current ratio that the difference code trims, so it remains the choice if the noise at FS/2 ever matters less than the THD there.
