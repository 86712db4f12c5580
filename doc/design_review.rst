Design review
=============

The plan was reviewed before design by reading it against the requirements and working
concrete cases by hand. Nothing was simulated in the review itself. Each finding below
was taken into the design, and the last column names the bench or run that covers it.
Benches are those of ``signoff run signoff/apace_quad.toml`` in CI, and make targets are
the runs outside CI recorded under doc/runs/. R7 and T6, the offset away from the X of the
trim, are still open: the output-referred trim that would remove it is not built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trim current injected at the diode emitters nulls the offset of a draw with quad
       ΔVbe 1.5 mV and diode ΔVbe 1.0 mV, but leaves HD2 at -37 dBc, because that mismatch
       acts in the log domain.
     - high
     - The trim DAC sinks current from the diode bases through Rb (17.7 Ω), which moves the
       log-domain voltage itself.
     - ``cal`` bench over 20 mismatch samples (offset), and THD after the trim over the
       same samples at tt (``make mismatch``: -46.5 dBc worst, doc/runs/mismatch_thd.md).
       The model's trim over 500 seeds at tt, slow and fast (``make records``,
       doc/runs/records.md): THD after the trim -41.2 dBc worst (fast), yield 500 of 500.
   * - R2
     - The ohmic resistance of the 16-instance arrays (re/16 about 1.8 Ω) adds a cubic
       term of the converter's size and opposite sign, so model and transistors disagree
       by 4.4 dB at tt.
     - high
     - Iy = Ix, so the term cancels to first order. The error model carries each array's
       ohmic resistance, fitted from a DC sweep of the core at each corner.
     - ``thd`` bench at every corner, and the ``model`` bench at every corner (row
       model_thd, the model's THD at 100 MHz against its own transistor run of the analog
       top, at most 2 dB).
   * - R3
     - A comparator sigma of 1.5 mV counted only the input pair's threshold mismatch. At
       a 2.2 V common mode the pair evaluates at high overdrive and the latch pairs reach
       the input almost unattenuated.
     - medium
     - Input pair of at least 150 µm² with L ≥ 5 µm, tail current-limited from nbias,
       latch pairs of at least 20 µm², inputs through isolation resistors.
     - ``comparator`` bench (40 samples) and ``cal`` bench (20 samples).
   * - R4
     - The SAR ends on the highest code with the output at or below zero, so the residual
       can reach a full LSB.
     - low
     - One unit sink on base_n, switched by cal, shifts the scale by half a step during
       the search only.
     - ``logic`` bench (row logic_bench): the controller in Icarus against the trim
       model's decisions for 512 seeds and 9 fixed offsets, with the measured DAC codes,
       checks that the comparator input changes sign between the final code and the next.
       ``cal`` bench (offset rows).
   * - R5
     - Quad Vce reached 1.63 V at ff/bcs, -40 °C, 3.6 V with Y at twice full scale.
     - medium
     - Rcm (about 50 Ω) from vcc to both RL tops drops a constant 0.125 V.
     - ``headroom`` bench at 3.6 V, -40 °C and 95 °C, which ends at twice full-scale Y.
   * - R6
     - With a fixed bench current the gain moves -0.1 %/K from the 2re share of Rx and Ry,
       and 12.2% off at the (0.8, 0.8) point at ff/bcs and -40 °C.
     - high
     - About a third of RL is rsil (+3100 ppm/K).
     - ``top`` bench (function row) at every corner, and the crossings fast and cold, slow
       and hot (``make crossings``, recorded in doc/runs/crossings.md).
   * - R7
     - The trim is referred to the diode pair and scales with X, so after a +FS trim the
       offset is about 8 mV σ at X = 0 and 17 mV σ at -FS.
     - medium
     - None in this build. Offset rows are defined at +FS, where the trim runs.
     - ``cal`` bench over the 20 mismatch samples at tt (see T6), and the model's offset
       against X over 500 seeds (``make records``). Still open.
   * - R8
     - The cal gate's NMOS never conducts at the Y common mode, and a low-ohmic shunt would
       cost about 10% of the bandwidth.
     - low
     - A PMOS-carried gate of about 150 Ω in the plan. The build showed 430 to 600 Ω (T1),
       and the gate now conducts on both halves at a Y common mode of vcc − 1.3 V. See S2
       for the live-input case.
     - ``ac_y`` bench and ``cal`` bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Capacitance-only extraction hides wire resistance. 3 Ω of wiring between each diode
       array's emitters and its quad-base tap, with no equal drop in the quads, adds about
       0.8% of third harmonic on top of the converter's 0.3%, about -39 dBc, while the
       extracted THD still reads near -50 dBc.
     - high
     - The core is drawn with Kelvin emitter nets. layout/core.py computes the resistance
       of each diode and quad emitter net from its squares, and the extracted netlist that
       every row simulates carries it (see T2).
     - ``thd`` bench after the trim on the extracted core with the emitter wires, at every
       corner.
   * - S2
     - A 150 Ω shunt across yp and yn, with the preceding stage still driving 400 mVppd
       through 50 Ω per side, leaves 60% of the signal, and the search ends on an
       arbitrary code.
     - high
     - Matched series gates in yp and yn. During cal the yp gate opens and a shunt gate
       ties the Y pair's bases together, so both follow yn.
     - ``cal_live`` bench (rows offset_live_y at every corner and
       offset_live_y_high_supply): the trim runs with 400 mVppd four-level drive on Y.
   * - S3
     - level_up is weakest with slow devices at -40 °C, vlogic = 1.08 V and vcc = 3.6 V, a
       crossing that none of the three corners reaches.
     - medium
     - level_up sized at that crossing, with pull-downs at least 20 times the
       cross-coupled PMOS.
     - ``level_up`` bench at 3.0 V and 3.6 V at every corner (rows level_up_delay and
       level_up_swing), and the ``cal_live`` trim at slow, -40 °C, 3.6 V and 1.08 V
       (row offset_live_y_high_supply).

Review of the first build
-------------------------

The first build was read and simulated block by block, one corner at a time, with probe
decks on a copy. Each finding is a measured case. Figures in the last column come from the
CI run named in the README unless a make target is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The cal switch's gates were about 430 Ω at tt and 600 Ω at slow, because the NMOS
       halves did not conduct at Vgs = 1.2 V. With the gate-drain capacitance on each Y
       base they took 40% of the bandwidth (2.87 GHz at slow against 5.05 GHz shorted).
     - high
     - The Y common mode is vcc − 1.3 V, where 48 µm NMOS halves conduct beside 24 µm
       PMOS halves, so a gate is about 130 to 145 Ω. A lower common mode would push the Y
       pair's Vce past the headroom row.
     - ``ac_y`` bench on the extracted core at every corner (rows bandwidth, peaking and
       cal_switch_resistance, the gate's resistance from the DC drop of the Y base current),
       and the ``headroom`` bench.
   * - T2
     - The extracted core's THD depends on emitter-wire resistance that capacitance-only
       extraction does not see, about 2.7 dB per ohm of diode-minus-quad imbalance at fast.
     - high
     - The emitter nets are drawn Kelvin with the same emitter metal on every instance.
       layout/core.py counts each emitter net's squares and vias, refuses an imbalance above
       1 Ω (0.35 Ω typical, 0.46 Ω at the high-resistance corner), and the extracted netlist
       that every row simulates carries those resistors.
     - ``thd`` bench after the trim with the logic acting, on the extracted core with the
       emitter wires, at every corner.
   * - T3
     - The bandwidth leaned on an unplanned zero from the Y tails' drain capacitance across
       Ry. With the drains isolated in AC the slow bandwidth fell from 2.87 to 2.20 GHz.
     - medium
     - A cap_cmim of 10 × 10 µm (about 150 fF) across Ry, sized on the extracted core. The
       tails keep their size because they mirror 25 units of the bias reference.
     - ``ac_y`` bench (rows bandwidth and peaking) on the extracted core at every corner,
       and the core_bandwidth row of the drawn core's own configuration.
   * - T4
     - Rb·Idac was fixed while the ΔVbe that it cancels scales with T. A die trimmed at
       27 °C read −6.85 mV at −40 °C and +5.16 mV at 95 °C.
     - high in use
     - Rb is rsil (+3100 ppm/K, near 1/T at 300 K).
     - ``drift`` bench over the 20 mismatch samples at tt (rows trim_drift_cold and
       trim_drift_hot, at most 6 mV).
   * - T5
     - The trim range was 32.2 mV at fast against a pre-trim offset of 11.8 mV rms, 2.7σ.
     - medium
     - The DAC current is doubled and Rb is 17.7 Ω of rsil, for at least 42 mV at every
       corner with a half step below 0.6 mV.
     - ``dac`` bench (rows trim_range_margin and trim_residual) at every corner.
   * - T6
     - After a +FS trim the offset was about 8 mV σ at X = 0 and 16 mV σ at −FS.
     - medium
     - None yet. An output-referred trim at X = 0 before the base trim is the first mode
       planned beyond the specification.
     - ``cal`` bench over the 20 mismatch samples at tt (stretch rows offset_zero_x and
       offset_negative_x, printed and unmet), and the model over 500 seeds at tt (``make
       records``: 8.3 mV σ and 28.0 mV worst at X = 0, 16.3 mV σ and 54.7 mV worst at
       −FS). Still open, listed in signoff/pending.
   * - T7
     - At cal exit the output jumped +345 mV, because each level shifter drives one output
       fast and the other slowly, so ycp floated, and the ycn dummy's gates were static.
     - medium
     - Both Y bases have the same series and shunt gates switched by the same edges, the
       NMOS halves close on the fast edge and open on the slow one, and cal falls one clock
       before done.
     - ``cal`` bench at every corner (rows cal_exit_step at most 20 mV and
       cal_exit_settling at most 20 ns).
   * - T8
     - rst_n reaches the asynchronous resets directly and cal is raised only at step 0, so a
       release near a clock edge can run the search without cal.
     - medium
     - A two-flop reset synchroniser (asynchronous assert, release on a clock edge) resets
       the search, and cal is set on every cycle up to the last bit. The settling before
       the first trial is two cycles, so done still rises 385 ns after the release.
     - ``logic`` bench (row logic_bench): a structural check of the netlist that Yosys reads
       (rst_n reaches only the two synchroniser stages), and the self-checking bench with
       the release at a different phase of the clock for each of 521 cases, 131 of them
       within 100 ps of a rising edge. Icarus has no recovery timing, so only the structural
       check fails on the old controller. ``cal`` and ``cal_live`` benches.
   * - T9
     - The cal post step had no known-answer test and printed inf without a tone, the
       headroom worst was tested in one order, and the comparator was read 9.6 ns after its
       deciding strobe at a common mode that was not the followers'.
     - medium
     - Known-answer tests for the cal step, an error for a zero or non-finite tone, the
       headroom worst in either file, the comparator read at its deciding strobe at the
       followers' common mode, and the alternating-decision run as a bench.
     - pytest, ``comparator`` bench (40 samples) and ``alternating`` bench (row
       comparator_alternating).
   * - T10
     - The power row counted the comparator idle, and the draw during the trim was not
       printed.
     - low
     - power_mw is the state after done (strobe low, code held). power_trim_mw is the draw
       during the search.
     - ``power`` bench (rows power and power_trim).

Found in the runs outside CI
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Over the 20 mismatch samples at fast the Y feedthrough at X = 0 was 33.3 dB on one
       sample against 34 dB (35.5 dB worst at slow, 34.5 dB at tt). A probe of such a draw
       put the X offset in the X pair's ΔVbe (about 4.2 mV), with the tail sinks matched.
     - medium
     - The X pair has 32 instances a side in place of 16, which lowers that term by 1/√2.
     - ``cal`` bench over the 20 samples at slow and fast by ``signoff sim
       benches/extra.toml cal``, then ``make mismatch``, doc/runs/mismatch_cal.md: 41.5 and
       38.6 dB worst), and at tt in CI.
