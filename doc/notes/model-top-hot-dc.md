# model: the top's DC sweeps stopped at +FS at tt, 95 °C

On the twin half cells model_top.sp stopped at tt with 95 °C (tt_hot, the drift record's hot end). Every point of the DC sweep over Y needed dynamic gmin stepping, and at +FS (vyd = 0.2) the default 50 iterations ran out, with "trouble with xqypa1", so model_top_dc.txt held 8 of its 9 points. The slope sweep after the .noise run then found no operating point at all, and ngspice reported that the VBIC temperature limiting function had received NaN. tt, slow, fast and tt at −40 °C converged without it.

The deck now sets `option itl2=400`. It raises only the cap on DC sweep iterations, so the corners that converged before give the same figures. At tt_hot the sweep then ends on every point (DC gain 0.894 from Y, slope 0.905 at Y = 0), still through gmin stepping, and the deck takes about 4.5 CPU minutes there instead of under one.
