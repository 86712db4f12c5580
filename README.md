# apace-quad

apace-quad is a four-quadrant translinear multiplier for IHP SG13G2, built as the linear variable-gain stage of a PAM4 receiver. The signal enters at Y and the gain is set at X. The core is Traa's gain cell (An Integrated Analog Multiplier Circuit, section "Basic Principle") split into twin half cells: in each half a degenerated Y pair drives its own diode-connected npn13G2 pair, whose log-compressed voltage drives one quad fed from the X converter, and the two quads' collectors are crossed onto one load. At start-up a SystemVerilog controller, run inside ngspice through d_cosim, trims each half's diode bases in two orthogonal 7-bit searches: a difference code at X = 0, then a common code at the applied X. The offset then stays within the comparator's offset at every X, and the second harmonic that the log-domain offsets would cause at low gain is removed with it.

```
                       half cell A
yp,yn ─[cal_switch]─┬─[Y pair A, Ry A]── diode pair A ── log ──[quad A]──┐
          cal       │                     │ base_pa,base_na     │ tail_w │
                    │               [trim_dac A]                │        ├─[load: Rcm, RL, followers]──┬── outp,outn
                    └─[Y pair B, Ry B]── diode pair B ── log ──[quad B]──┘                             │
                       half cell B        │ base_pb,base_nb     │ tail_z                          [comparator]
                                    [trim_dac B]          [X converter]──[cal_switch]── xp,xn          │ comp
                                          │ code_c, code_d          xcal                               │
              level_up ×17 ───────────────┴──────────[calibration_logic, d_cosim]── level_down ────────┘
                                                          │ clk, rst_n, done
iref ──[bias]── nbias to every sink
```

## Results

Four blocks are drawn, each by its own klayout.db script under layout/, and each is signed off on its own configuration of kind analog with zero DRC errors, an LVS match and one row of the project's own on its extracted netlist at tt, slow and fast.

| block | configuration | area (µm²) | extracted wiring (fF) | LVS | own row | worst corner |
|---|---|---|---|---|---|---|
| core (two half cells: Y converter halves, diode pairs, quads) | signoff/apace_core.toml | 55,051 | 1825 | 142 devices, 13 ports | bandwidth of the core into its load ≥ 4 GHz | 8.38 GHz (fast) |
| X converter | signoff/xconv.toml | 13,494 | 866 | 68 devices, 7 ports | tail-current difference per volt of X, 7.8 to 9.6 mA/V | 8.08 mA/V (slow) |
| load (Rcm, RL, 8 followers a side, sinks) | signoff/load.toml | 8,595 | 314 | 21 devices, 7 ports | bandwidth into 100 fF ≥ 3 GHz | 3.30 GHz (slow) |
| cal switch (placed in Y and in X) | signoff/cal_switch.toml | 1,999 | 134 | 18 devices, 8 ports | series gate resistance at vcc − 1.25 V ≤ 200 Ω | 137 Ω (slow) |

Every row of signoff/apace_quad.toml simulates these four extracted blocks, with the wire resistance that their scripts count added (layout/wires.py), and the bias, trim DACs, comparator and level shifters on the schematic. The top level keeps estimated wires only between blocks. The figures below come from the clean-clone CI run of commit ce8fb3f on 2026-12-25 (`.ci/run`, written up in doc/runs/ci.md), which ended with SIGNOFF PASS on the four drawn blocks and SIGNOFF OPEN on signoff/apace_quad.toml, whose one failing row is listed in signoff/pending. Figures given with a make target or a design run name that run.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| THD at 100 MHz after the trim, 400 mVppd Y, +FS X (dBc) | ≤ −40 | −49.1 | −51.5 | −46.8 | extracted, thd bench |
| −3 dB bandwidth from Y (GHz) | ≥ 2 | 3.92 | 4.28 | 3.51 | extracted, ac_y bench |
| peaking (dB) | ≤ 1 | 0.0326 | 0.180 | 0.0261 | extracted, ac_y bench |
| four-quadrant error (% of 200 mV) | ≤ 10 | 0.677 | 2.95 | 2.27 | extracted, top bench |
| four-quadrant error at ss, wcs, 95 °C, 3.0 V and at ff, bcs, −40 °C, 3.6 V (%) | ≤ 10, own rows | | 9.05 | 11.0, not met | extracted, top bench |
| grid nonlinearity after trim (% of FS) | ≤ 1 | 0.823 | 0.822 | 0.834 | extracted, grid bench |
| offset after trim at +FS, worst of 20 samples at tt (mV) | ≤ 6 | 2.73 | | | extracted, cal bench |
| offset after trim at X = 0 and at −FS, worst of 20 samples at tt (mV) | ≤ 6, own rows | 2.88, 3.15 | | | extracted, cal bench |
| THD after the trim at FS/2 X, worst of 20 samples at tt (dBc) | ≤ −40, own row | −44.3 | | | extracted, thd bench, `make thd-half-x` |
| Y feedthrough at X = 0, worst of 20 samples at tt (dB) | ≥ 34 | 40.2 | | | extracted, cal bench |
| common-code trim range (mV) | ≥ 30, own row ≥ 42 | 56.4 | 64.7 | 47.0 | extracted, dac bench |
| trim time from reset release (ns) | ≤ 1000 | 725 | 725 | 725 | extracted, cal bench |
| comparator offset sigma, 40 samples (mV) | ≤ 2, own row ≤ 1 | 0.833 | | | schematic, comparator bench |
| power at 3.3 V after the trim (mW) | ≤ 30 | 27.3 | | | extracted, power bench |
| input noise at 100 MHz, .noise estimate (nV/√Hz) | ≤ 15, stretch, not met | 17.1 | 18.7 | 15.8 | extracted, noise bench |
| model against transistors on THD at 100 MHz (dB) | ≤ 2 | 0.504 | 1.53 | 0.211 | model and extracted, model bench |
| model against transistors on THD at 20 MHz (dB) | ≤ 2, own row | 0.781 | 1.27 | 0.527 | model and extracted, model bench |
| model against transistors on the DC gain from Y (%) | ≤ 2, own row | 0.383 | 0.428 | 0.337 | model and extracted, model bench |
| controller: route violations, slack at slow and fast with 5% derate (ns) | 0, ≥ 0 | 0, 0.290, 0.123 | | | flow bench |
| controller: self-checking bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic bench |

"Extracted" means the four drawn blocks from their extracted netlists and the other blocks on the schematic. doc/datasheet.md gives every other figure with its source, and the offset and THD against X as curves.

![Trim searches and four-quadrant product at tt](doc/top_tt.png)

## Quick start

You need the `signoff` command (the project's sign-off, a required tool), ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (its ihp-sg13g2 platform), KLayout, the IHP SG13G2 kit under $PDK_ROOT, GNU make and Python 3 with pip. Two commands do all that the project needs:

| command | what it does | time |
|---|---|---|
| `make top` | installs the Python packages, builds the controller, draws and extracts the four drawn blocks, runs the whole circuit at tt (power-up, both trim searches, four quadrant points) and plots the trims and the product to doc/top_tt.png | one transient of about 1.7 µs, several CPU minutes |
| `make test` | installs the Python packages, builds the controller and the four layouts from source, runs pytest, then `signoff run` on signoff/apace_core.toml, signoff/xconv.toml, signoff/load.toml, signoff/cal_switch.toml and signoff/apace_quad.toml | 4056 s in the CI run of ce8fb3f, more than the 30 minutes aimed at (see Open items) |

`.ci/run` installs the apt packages and the pip packages, checks that python3 can import the klayout module, and calls `make test`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

Each configuration plants its own faults in a copy of the project (tests/faults/), and every one was caught in the CI run above:

| fault | planted in | caught by |
|---|---|---|
| dac_msb_both_to_base_p | trim DAC schematic (the common section's MSB) | row trim_range |
| load_rl_short | load schematic and layout/load.py alike | row model_gain_law (the model's gain against the law) |
| logic_inverted_decision | controller | row logic_bench |
| layout_quad_b_collector_on_coll_n | layout/core.py | LVS of apace_core |
| layout_xconv_emitter_on_wrong_half | layout/xconv.py | LVS of xconv |

## Using the block

The ports of apace_quad_system are given below. apace_quad has the same analog ports and takes the common code c[6:0], the difference code d[6:0], cal, xcal and strobe at vlogic levels and gives comp, so that a testbench can drive it without the controller (both codes at 64, cal = xcal = strobe = 0).

| port | direction | level | use |
|---|---|---|---|
| vcc, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vlogic | supply | 1.08 to 1.32 V | controller and level-shifter supply |
| iref | input | 50 µA into the pin | reference current |
| yp, yn | input | common mode vcc − 1.35 V to vcc − 1.25 V | signal, FS ±200 mV differential, at most twice FS (800 mVppd), from 50 Ω on each pin, which the bandwidth figures assume (a higher source impedance lowers the bandwidth) |
| xp, xn | input | common mode vcc − 1.6 V | gain control, FS ±200 mV differential, positive (FS/2 to +FS) during the trim |
| outp, outn | output | common mode vcc − 1.25 V | emitter followers, up to 100 fF each |
| clk, rst_n | input | vlogic | 50 MHz clock, active-low reset |
| done | output | vlogic | trim finished |

The gain is vout = vx·vy/200 mV, so full-scale X gives 0 dB from Y at tt. RL is rppd, as the specification names the loads, and the tails come from the fixed iref, so the gain moves with the resistor corner and falls with temperature through the converters' re share: the DC gain from Y between ±FS at +FS X is 1.07 at −40 °C and 0.897 at 95 °C at tt (rows gain_cold and gain_hot, CI run above). A gain-control loop around the block absorbs both.

The Y common mode may lie anywhere from vcc − 1.35 V to vcc − 1.25 V, centred on vcc − 1.3 V. The lower edge is set by the Y pair's Vce with twice full-scale Y at 3.6 V (1.54 V against 1.6 V at fast, −40 °C), and the upper edge by the cal gates, whose NMOS halves lose gate drive (181 Ω against 200 Ω at ss, 95 °C, 3.0 V).

The trim runs once after rst_n rises:

1. Hold rst_n low for at least 0.5 µs after vcc, vlogic and iref are up. The bias net is charged by iref alone and needs that long to settle (see doc/notes/bias-start-up-slew.md).
2. Set X positive, between FS/2 and +FS (normally +FS), also when you will use a negative gain. A trim at negative X fails: the common search runs to code 0 or 127 and leaves an offset of tens of millivolts, while done still rises. Y may carry signal: during the trim the yp series gate opens and both Y bases follow yn, so the differential input is zero.
3. The reset release passes a two-flop synchroniser. On the third rising edge after it the controller raises cal and xcal (the X cal switch ties both X bases to xn, so X is zero whatever the source holds), waits 2 cycles, and resolves the difference code bits 6 to 0 in 2 cycles each. The difference code moves half A up and half B down, so it nulls the offset at X = 0.
4. It then lowers xcal, waits 3 cycles for X and the output to settle, and resolves the common code at the applied X. The common code moves both halves together, so its effect is proportional to X and it leaves the offset at X = 0 where the first search put it.
5. It lowers cal with the last bit and raises done one cycle later, 34 cycles after cal rose and about 725 ns after the release at 50 MHz (cal bench). The codes and the comparator stay still after done.

| cycle after cal rises | cal | xcal | action |
|---|---|---|---|
| 0 to 1 | 1 | 1 | settle at X = 0 with Y shorted, both codes at 64 |
| 2 to 16 | 1 | 1 | difference code, 2 cycles a bit; xcal falls with the last bit |
| 16 to 18 | 1 | 0 | X and the output settle to the applied X |
| 19 to 33 | 1 | 0 | common code, 2 cycles a bit; cal falls with the last bit |
| 34 | 0 | 0 | done rises |

After the trim the offset is close to the comparator's offset at every X, because the offset is a straight line in X and the two codes null it at two points. When the offset lies beyond the trim range (about ±57 mV at the output at +FS at tt for the common code), a search ends at code 0 or 127 and still raises done, so done does not mean that the offset is within the offset limit.

The level shifters are sg13_hv cross-coupled stages, but their input inverter on the vlogic side uses sg13_lv devices, because an sg13_hv PMOS threshold near 1 V at −40 °C leaves no drive from 1.08 V.

doc/datasheet.md gives the gain law, linearity, offset and noise with the source of each figure.

## Repository

| path | contents |
|---|---|
| blocks/ | one SPICE subcircuit for each block, and the tops apace_quad and apace_quad_system |
| layout/ | one klayout.db script for each drawn block (core, xconv, load, cal_switch), their shared helpers (kit.py), the plot script and the wire resistance insertion |
| model/ | the Python error model (gain law, fits, mismatch draws) and the trim model with the measured DAC codes |
| rtl/ | calibration controller and its d_cosim wrapper |
| flow/ | the controller's configuration and script for the kit's stock OpenROAD flow |
| benches/ | ngspice decks, their post-processing scripts and the logic bench |
| tests/ | pytest tests, testbenches of the controller, test inputs and planted faults |
| signoff/ | the sign-off configurations (the whole IP and each drawn block), the locked limits and the pending list |
| doc/ | datasheet, design review, the error and trim model pages, design notes, run records and plots |

## Runs outside CI

| command | what it records |
|---|---|
| `make mismatch-cal` | offset and feedthrough over the 20 samples at slow and fast (doc/runs/mismatch_cal.md) |
| `make mismatch-thd` | THD after the trim at +FS over the 20 samples at tt (doc/runs/mismatch_thd.md); `make mismatch` runs both |
| `make thd-half-x` | THD after the trim with X stepped to FS/2, over the 20 samples at tt, row thd_half_x (doc/runs/mismatch_thd_half_x.md) |
| `make thd-quarter-x` | the same at FS/4, stretch row thd_quarter_x (doc/runs/mismatch_thd_quarter_x.md) |
| `make against-x` | the datasheet's plots of the offset and THD against X, from CI's cal run and the runs above (doc/plots/) |
| `make crossings` | each block's shortest bench, the THD bench and the whole circuit at the six crossings of the ranges that no corner reaches (doc/runs/crossings.md) |
| `make curves` | gain against X, the Y response at three corners and THD against the Y level on the extracted core, with their plots (doc/runs/curves.md) |
| `make eye` | the eye bench at tt, slow and fast, with its rows eye_height_error and eye_rlm_error (doc/runs/eye.md) |
| `make trim-params` | each corner's common and difference DAC tables and comparator sigma for the trim model (model/trim_tt.csv, trim_slow.csv, trim_fast.csv) |
| `make records` | the model's two-tone IM3, PAM4 eyes, both trims over 500 seeds with each corner's comparator sigma and at 2 mV, offset and THD against X after the trim, and drift, with their plots (doc/runs/records.md) |
| `make flow` | the controller through the stock OpenROAD flow, as the flow bench runs it |

`make thd-half-x`, `make thd-quarter-x` and `make mismatch-cal` were run on this build (2026-12-24), and `make trim-params` on 2026-12-25, which wrote both codes' DAC tables and each corner's comparator sigma into model/trim_*.csv. The plots against X were drawn by benches/plot_against_x.py from the CI run's cal samples at tt and from `make mismatch-cal` at slow and fast. The records (doc/runs/records.md) were rerun on 2026-12-25 by benches/records.py on the model bench's fits of the extracted blocks, with the log-node term and both codes' DAC tables. `make mismatch-thd`, `make crossings`, `make curves` and `make eye` were not rerun on the twin-half-cell core, so their committed records are those of the single core. `make flow` was not rerun, because the flow bench in CI runs the same flow.

## Open items

signoff/pending lists what is not met:

- The four-quadrant error at ff, bcs, −40 °C, 3.6 V is 11.0% against the 10% function limit (row function_fast_cold). RL is rppd, as the specification names the loads, and the tails come from the fixed iref, so at that crossing the resistor corner and the converters' re share both raise the gain. Three attempts on the single core are recorded in doc/notes/load-gain-at-crossings.md.
- The model's 10 GBd eye height after the trim misses the transistors' by more than the eye_height_error row allows. The eye bench runs outside CI in `make eye` (its one long run does not fit 30 minutes). Its last run, at tt on the schematic core with the law before its log nodes, gave 11.0% on the height (limit 10%) and 0.0098 on RLM (limit 0.01) (doc/notes/eye-model-too-open.md). The law now charges its log nodes, which closes its full-scale 10 GBd eye to 5.9 mV at tt (doc/notes/model-log-nodes-eye.md), and `make eye` has not been run on the drawn twin-half-cell blocks.
- CI takes 4056 s (the run of ce8fb3f), against the 30 minutes it aims at. The drift bench's temperature sweeps cut the spec check from 4976 s to 3243 s. Most of what is left is the trimming transients of the top on the extracted blocks, in which every 5 µm finger of the tails and followers is its own PSP instance (doc/notes/ci-time-extracted-fingers.md).

Not met but not gating: the input noise is 17.1 nV/√Hz at tt against the 15 nV/√Hz stretch row (the twin halves' noise adds in quadrature, W1 in doc/design_review.rst), and the THD at FS/4 after the trim is above −40 dBc on 1 of the 20 samples (stretch row thd_quarter_x, below the guaranteed gain range).
