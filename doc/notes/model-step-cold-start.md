# model: the step deck failed to start at −40 °C on the extracted X converter

`make records` fits the model at tt, slow, fast and at tt with −40 °C and 95 °C. With the X converter drawn, model_step.sp stopped at −40 °C with "Timestep too small; initial timepoint" on one instance of the extracted X pair, although the operating point had converged. Gear integration, a looser reltol, a smaller first step and a smaller gmin each failed the same way.

`option rshunt=1e12` (a 1 TΩ shunt from every node to ground) lets the first timepoint converge. Its current is below a picoampere, so the figures at tt, slow and fast are unchanged (model bench, compared with the CI run).
