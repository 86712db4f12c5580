# drift: the −40 °C operating point fails on the twin-half-cell core

In the clean-clone CI run of ebbebe3 the drift bench gave no value on 8 of its 20 mismatch samples at tt, so the rows trim_drift_cold, trim_drift_hot and trim_drift_redraw, met on the single core, failed. The bench trimmed at 27 °C with operating points, then set `option temp=-40` and asked for a new operating point from scratch (`noopiter`, straight to gmin stepping). On the new core this point failed dynamic gmin stepping, true gmin stepping and source stepping on some dies ("singular matrix" at an npn13G2 emitter of the core), and ngspice then fell back to a transient operating point that stopped with "timestep too small". The failing samples also took 400 to 1500 s each, a fifth of the spec check's CPU.

Fix: the bench now reads −40 °C and 95 °C at the ends of DC sweeps of temperature from 27 °C (`dc temp 27 -40 -6.7` and `dc temp 27 95 6.8`), so each point starts from the last. The bench echoes each sweep's last temperature and gives no drift figure, so the row fails, when a sweep stops short of its end. The 27 °C operating points, the search and the return to 27 °C are unchanged.

Result (`signoff sim signoff/apace_quad.toml drift --corner tt`, drawn blocks extracted, the others from their SPICE netlists): all 20 samples gave values, cold drift at most 1.08 mV, hot drift at most 0.93 mV, redraw 0 mV (limits 6, 6 and 0.01 mV). The 20 samples took 58 to 156 s each, 1840 s of CPU in all against 5558 s in the CI run of ebbebe3.
