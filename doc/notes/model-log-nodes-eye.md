# model: the log-node term closes the model's 10 GBd eye

The law now charges each log node with the capacitance that the model bench measures there (doc/notes/model-thd-slow-twin-core.md). That brought the THD error at 100 MHz to 0.50, 1.53 and 0.21 dB at tt, slow and fast, but the PAM4 eye in time moved the other way. The records of 2026-12-25 (benches/records.py on the model bench's fits of the extracted blocks, doc/runs/records.md) give a 10 GBd inner eye of 5.9 mV at tt, 18.2 mV at slow and −5.8 mV at fast, where the records before them, on schematic-core fits without the term, gave 75.9 mV at tt, and the transistor eye bench gave 56.5 mV at tt with 24 ps edges. At 5 GBd the eye opened from 97.9 to 106.9 mV, and at 20 GBd it closed further (−143 mV against −71 mV).

Likely cause, not yet tested: the term treats the whole measured capacitance as fixed, so the node's time constant C·n·VT/I doubles at the low end of a full-scale step and halves at the high end, while the zero that cancels the small-signal pole is set at the balanced current. Part of the measured capacitance is the quads' and diodes' diffusion charge, which grows with the current, so on the transistors that part keeps a constant time constant and stays linear. Splitting C into a fixed part (junctions and wiring) and a part in proportion to the current, from the probe at two bias currents, is the next step.

Not fixed in this build. The eye rows (eye_height_error, eye_rlm_error) run outside CI in `make eye`, which was not rerun with the new law, so the height row stays listed in signoff/pending as missed and the RLM row keeps its last figure (met, 0.0098), which the new law has not been held to.
