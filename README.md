# apace-quad

apace-quad is a four-quadrant translinear multiplier for IHP SG13G2, built as the linear variable-gain stage of a PAM4 receiver. The signal enters at Y and the gain is set at X. The core is Traa's gain cell (An Integrated Analog Multiplier Circuit, section "Basic Principle"): a degenerated Y pair drives a diode-connected npn13G2 pair, whose log-compressed voltage drives two cross-coupled quads fed from the X converter. At start-up a 7-bit successive-approximation controller, written in SystemVerilog and run inside ngspice through d_cosim, nulls the output offset by moving the diode pair's base voltages, so that the trim acts in the core's log domain.

```
yp,yn ─┬─[Y converter]── I1,I2 ──[diode pair]── log ──[quads A,B]──[load: Rcm, RL, followers]──┬── outp,outn
       │                          │ base_p,base_n         │ tail_w,tail_z                      │ (isolation R)
  [cal_switch]               [trim_dac]            [X converter]── xp,xn                 [comparator]
       │ cal                      │ code[6:0]                                                 │ comp
       └── level_up ──────────────┴── level_up ──[calibration_logic, d_cosim]── level_down ────┘
                                                      │ clk, rst_n, done
iref ──[bias]── nbias to every sink
```

## Results

Every figure below comes from the transistor-level schematic (no layout is drawn yet) in the CI run (`.ci/run` on a clean clone, which calls `signoff run signoff/apace_quad.toml`) of 2026-12-23. Full scale (FS) is 400 mVppd on each input.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| four-quadrant error, whole circuit with trim (% of 200 mV) | ≤ 10 | 1.21 | 1.56 | 2.95 |
| THD at 100 MHz, 400 mVppd Y, +FS X (dBc) | ≤ −40 | −51.8 | −56.3 | −48.6 |
| −3 dB bandwidth from Y (GHz) | ≥ 2 | 3.14 | 2.87 | 3.26 |
| peaking (dB) | ≤ 1 | 0.14 | 0.17 | 0.13 |
| 5 × 5 grid nonlinearity after trim (% of FS) | ≤ 1 | 0.44 | 0.36 | 0.55 |
| power at 3.3 V after the trim, strobe low and code held (mW) | ≤ 30 | 21.9 | | |
| largest npn13G2 Vce at 3.6 V, −40 °C and 95 °C (V) | ≤ 1.6 | 1.49 | 1.53 | 1.44 |
| largest forward Vbc at 3.0 V, −40 °C (V) | ≤ 0.3 | 0.19 | 0.21 | 0.18 |
| trim time from reset release (ns) | ≤ 1000 | 365 | 365 | 365 |
| offset after trim at +FS X (mV) | ≤ 6 | 0.33 | 0.43 | 0.26 |
| offset after trim, worst of 20 mismatch samples (mV) | ≤ 6 | 2.09 | | |
| offset before trim, 20 mismatch samples, rms (mV) | reported | 11.8 | | |
| Y feedthrough at X = 0 (dB below full-scale gain) | ≥ 34 | 89.7 | 98.8 | 85.5 |
| Y feedthrough, worst of 20 mismatch samples (dB) | ≥ 34 | 40.3 | | |
| trim range (mV) | ≥ 30 | 41.9 | 54.3 | 32.2 |
| comparator offset sigma, 40 samples (mV) | ≤ 2 | 0.76 | | |
| input-referred noise at 100 MHz, .noise estimate (nV/√Hz) | ≤ 15, stretch | 14.2 | 15.9 | 13.0 |
| offset after trim with 400 mVppd on Y during the search (mV) | ≤ 6 | 0.34 | 0.44 | 0.26 |
| slowest level-shifter edge, 3.0 and 3.6 V (ns) | ≤ 5 | 4.09 | 3.85 | 4.26 |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | |

The live-Y and level-shifter rows belong to the project's own configuration, and the noise row is a stretch goal that the slow corner misses. The model agreement and the controller's flow rows are not measured yet. The live-Y trim also passes at slow with vcc = 3.6 V (0.44 mV).

The verdict of that run is SIGNOFF OPEN: function_typical and every other binding transistor row are met at every corner, and what is not built yet stands in signoff/pending. In that run the whole-circuit transient (top bench, 1.32 µs) took 144 s of CPU time at tt and 199 s at fast, with eight simulations sharing the machine, and the whole CI run took 22 minutes on 8 cores.

![Trim search and four-quadrant product at tt](doc/top_tt.png)

## Quick start

You need the `signoff` command (the project's sign-off, a required tool), ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, the IHP SG13G2 kit under $PDK_ROOT, GNU make and Python 3 with pip. Two commands do all that the project needs:

| command | what it does | time |
|---|---|---|
| `make top` | installs the Python packages, builds the controller, runs the whole circuit at tt (power-up, trim, four quadrant points) and plots the trim search and the product to doc/top_tt.png | about 2 minutes |
| `make test` | installs the Python packages, builds the controller from source, runs pytest, then `signoff run signoff/apace_quad.toml` | about 22 minutes on 8 cores |

`.ci/run` installs the apt packages and calls `make test`, which installs the pip packages. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Using the block

The ports of apace_quad_system are given below. apace_quad has the same analog ports and takes code[6:0], cal and strobe at vlogic levels and gives comp, so that a testbench can drive it without the controller (code = 64, cal = 0, strobe = 0).

| port | direction | level | use |
|---|---|---|---|
| vcc, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vlogic | supply | 1.08 to 1.32 V | controller and level-shifter supply |
| iref | input | 50 µA into the pin | reference current |
| yp, yn | input | common mode vcc − 1.2 V | signal, FS ±200 mV differential |
| xp, xn | input | common mode vcc − 1.6 V | gain control, FS ±200 mV differential, at +FS during the trim |
| outp, outn | output | common mode vcc − 1.25 V | emitter followers, up to 100 fF each |
| clk, rst_n | input | vlogic | 50 MHz clock, active-low reset |
| done | output | vlogic | trim finished |

The gain is vout = vx·vy/200 mV, so full-scale X gives 0 dB from Y. The trim runs once after rst_n rises:

1. Hold rst_n low for at least 0.5 µs after vcc, vlogic and iref are up. The bias net is charged by iref alone and needs that long to settle (see doc/notes/bias-start-up-slew.md).
2. Set X to +FS. Y may carry signal: during the trim the yp series gate opens and both Y bases follow yn, so the differential input is zero.
3. The controller raises cal, holds code = 64 for 4 cycles, resolves bits 6 to 0 in 2 cycles each and raises done 18 cycles (365 ns at 50 MHz) after reset. The code and the comparator stay still after done.

The trim nulls the offset at the X where it ran. When the offset lies beyond the trim range (about ±50 mV at the output at tt), the search ends at code 0 or 127 and still raises done, so done does not mean that the offset is within the offset limit.

The level shifters are sg13_hv cross-coupled stages, but their input inverter on the vlogic side uses sg13_lv devices, because an sg13_hv PMOS threshold near 1 V at −40 °C leaves no drive from 1.08 V.

doc/datasheet.md gives the gain law, linearity, offset and noise with the source of each figure.

## Repository

| path | contents |
|---|---|
| blocks/ | one SPICE subcircuit for each block, and the tops apace_quad and apace_quad_system |
| rtl/ | calibration controller and its d_cosim wrapper |
| benches/ | ngspice decks, their post-processing scripts and the logic bench |
| tests/ | pytest tests, testbenches of the controller, test inputs and planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |

## Open items

signoff/pending lists what is not built or not met. The Python error model, the controller's OpenROAD flow, the core layout and its extraction, and two of the four planted faults are not built. The crossings outside CI have been run only for the level shifter, the headroom bench and the trim with live Y.
