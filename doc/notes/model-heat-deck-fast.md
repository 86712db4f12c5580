# model: the heat deck found no operating point at fast

With the twin half cells the model bench stopped at fast (ff, 3.6 V, 95 °C) on model_heat.sp. Gmin stepping, source stepping and the transient start all failed, and every node of the twelve single-instance probes ended at NaN. Each probe alone converged, and so did the six heated or the six unheated probes alone. The probes' emitter currents had moved with the new array sizes (13 µA for a quad B instance, 80 µA for a Y pair instance), and from 0 V on every emitter, with the bases at 2 V, the first Newton steps of all twelve together diverged.

The deck now sets a nodeset of 1.2 V (0.8 V below the base) on every emitter. The Vbe of each probe in the full deck then equals its value alone to the printed digits (0.704507 V heated and 0.705743 V unheated for the Y pair instance at fast), and the heated instances stay ahead of the unheated ones (notes/model-selft-deck-order.md).
