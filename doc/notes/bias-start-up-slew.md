# Bias: start-up is slew-limited

The bias block is a plain diode-connected reference unit, so it has no second stable state and needs no start-up circuit. From a dead start, however, the bench's 50 uA must charge about 14 pF of sink gates on nbias. In a 20 ns supply ramp at tt, nbias reached 99% of its final value after 0.30 us and the signal path was at its operating point by 0.6 us.

The calibration sequence must therefore not begin until about 0.5 us after the supply and iref are up. A faster start would need a start-up kick on nbias, which the first cut does not have.
