# comparator: the switched tail disturbs the shared bias

The comparator's tail (120u/2u, gate on nbias) was switched at its source by strobe. Every strobe moved the tail device between cut-off and saturation, and its channel charge was pumped into nbias, which feeds every sink of the signal path. In the grid bench at tt, nbias sat 5 mV above its quiet value (0.9254 V against 0.9199 V) at the end of the search and was still 2 mV off 100 ns after done. The output crept by more than 1 mV at the first grid point, and the gain was about 1% off for the first few hundred nanoseconds after the trim.

The tail now takes its gate from a diode of its own (ncomp), fed from nbias through one copied unit and a PMOS mirror, which adds 100 uA. In the same run nbias stays within 0.1 mV of its quiet value through the search and after it.
