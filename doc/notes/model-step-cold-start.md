# model: the core and step decks failed at −40 °C on the extracted X converter

`make records` fits the model at tt, slow, fast and at tt with −40 °C and 95 °C. With the X converter drawn, model_step.sp stopped at −40 °C with "Timestep too small; initial timepoint" on one instance of the extracted X pair, although the operating point had converged. Gear integration, a looser reltol, a smaller first step and a smaller gmin each failed the same way.

`option rshunt=1e12` (a 1 TΩ shunt from every node to ground) lets the first timepoint converge. With the step deck mended, model_core.sp at −40 °C then returned currents near 0.1 nA from its DC sweep, a solution with every sink off (the bias link's resistor far beyond its voltage range), and the fit refused it (core alpha 1.57). The same shunt gives the true operating point there, so both decks now carry it. Its current is below a picoampere. Against the CI run of d410f50, which had no shunt, the model bench of `make records` gave the same THD error at tt, slow and fast to four digits (1.009, 1.518 and 0.630 dB), and moved the gain error by less than 0.001 percentage points.

model_step.sp was later removed with the whole-core thermal fit (doc/notes/model-self-heating.md). The 1 Tohm shunt stays in model_core.sp.
