# drift: the −40 °C operating point fails on the twin-half-cell core

In the clean-clone CI run of ebbebe3 the drift bench gave no value on 8 of its 20 mismatch samples at tt, so the rows trim_drift_cold, trim_drift_hot and trim_drift_redraw, met on the single core, failed. The bench trims at 27 °C with operating points, then sets `option temp=-40` and asks for a new operating point from scratch (`noopiter`, straight to gmin stepping). On the new core this point fails dynamic gmin stepping, true gmin stepping and source stepping on some dies ("singular matrix" at an npn13G2 emitter of the core), and ngspice then falls back to a transient operating point that stops with "timestep too small".

Not yet fixed. Candidates are stepping the temperature in smaller steps so that each operating point starts near the last, or reading the held codes in a short transient at each temperature, as the cal bench does at 27 °C.
