Design review
=============

apace-quad was reviewed at each stage of its design. The plan was read against the
requirements before design, the first build and the build with the drawn core were
simulated block by block on a copy, and the two-point trim plan and the options for
linearity at every gain were worked by hand on an ideal core. Each finding below gives the
failing case, its severity, the fix or the reason for none, and what covers it.

A bench or row in the last column runs in CI. CI is ``.ci/run``, which calls ``make test``
to run pytest and then ``signoff run`` on the drawn blocks' configurations and on
signoff/apace_quad.toml. A make target in the last column (``make mismatch``, ``make thd-half-x``, ``make
crossings``, ``make curves``, ``make trim-params`` or ``make records``) runs outside CI and
writes its record under doc/runs/ or model/.

Most findings are fixed in this build, which splits the core into twin half cells with a
two-step trim. The offset away from the X of the trim (R7, T6) and the THD at low X (U13)
are now held by rows. The following are still open:

* W1, the input noise, which ends above the 15 nV/√Hz stretch row.
* V3, the top bench's row function_fast_cold, which misses its limit and is listed in
  signoff/pending.

The eye bench's rows eye_height_error and eye_rlm_error, which hold the model's 10 GBd eye
against the transistors', run outside CI in ``make eye``. The height row is missed and listed
in signoff/pending. The bench was not rerun after the law began charging its log nodes, so
the RLM row's last figure (met) predates the new law.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trim current injected at the diode emitters nulls the offset of a draw with quad
       ΔVbe 1.5 mV and diode ΔVbe 1.0 mV but leaves HD2 at −37 dBc, because that mismatch
       acts in the log domain.
     - high
     - The trim DAC sinks current from the diode bases through Rb, which moves the
       log-domain voltage itself.
     - ``cal`` bench, row offset_mismatch. ``make mismatch``, row thd_mismatch
       (doc/runs/mismatch_thd.md), and the model's trim over 500 seeds in ``make records``
       (doc/runs/records.md).
   * - R2
     - The ohmic resistance of the 16-instance arrays (re/16, about 1.8 Ω) adds a cubic
       term of the converter's size and opposite sign, so model and transistors disagreed
       by 4.4 dB at tt.
     - high
     - Iy equals Ix, so the term cancels to first order. The error model carries each
       array's ohmic resistance, fitted from a DC sweep of the core at each corner (see U4
       and U5).
     - ``thd`` bench, row thd, and ``model`` bench, row model_thd, at every corner.
   * - R3
     - A comparator sigma of 1.5 mV counted only the input pair's threshold mismatch. At a
       2.2 V common mode the pair evaluates at high overdrive, and the latch pairs reach the
       input almost unattenuated.
     - medium
     - The input pair is at least 150 µm² with L ≥ 5 µm, the tail is current-limited from
       nbias, the latch pairs are at least 20 µm², and the inputs pass isolation resistors.
     - ``comparator`` bench, row comparator_offset, and ``cal`` bench, row
       offset_mismatch.
   * - R4
     - The SAR ends on the highest code with the output at or below zero, so the residual
       can reach a full LSB.
     - low
     - One unit sink on base_n, switched by cal, shifts the scale by half a step during the
       search only.
     - ``logic`` bench, row logic_bench, which checks the final code against the next with
       the measured DAC codes. ``cal`` bench, rows offset and offset_mismatch.
   * - R5
     - Quad Vce reached 1.63 V at ff/bcs, −40 °C, 3.6 V with Y at twice full scale.
     - medium
     - Rcm (about 50 Ω) from vcc to both RL tops drops a constant 0.125 V.
     - ``headroom`` bench, rows vce_max and vce_max_window.
   * - R6
     - With a fixed bench current the gain moves −0.1 %/K from the 2re share of Rx and
       Ry, and the (0.8, 0.8) point is 12.2% off at ff/bcs and −40 °C.
     - high
     - About a third of RL was made rsil. U3 returned RL to rppd, and V3 covers the
       crossings that this reopens.
     - ``top`` bench, rows function, function_fast_cold and function_slow_hot, and ``make
       crossings`` (doc/runs/crossings.md).
   * - R7
     - The trim is referred to the diode pair and scales with X, so after a +FS trim the
       offset is about 8 mV σ at X = 0 and 17 mV σ at −FS.
     - medium
     - Fixed by the twin-half-cell core and its two-step trim (W4). Over the 20 samples at
       tt the offset at X = 0 and −FS now stays within 6 mV.
     - ``cal`` bench, rows offset_zero_x and offset_negative_x (6 mV, of the project's
       own), and the model's offset against X in ``make records`` (doc/runs/records.md).
   * - R8
     - The cal gate's NMOS never conducts at the Y common mode, and a low-ohmic shunt would
       cost about 10% of the bandwidth.
     - low
     - The plan's PMOS-carried gate measured 430 to 600 Ω (T1). The gate now conducts on
       both halves over the Y common-mode window (U2), and S2 covers a live Y input.
     - ``ac_y`` bench, rows bandwidth and cal_switch_resistance, and ``cal`` bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Capacitance-only extraction hides wire resistance. 3 Ω between each diode array's
       emitters and its quad-base tap, with no equal drop in the quads, gives about
       −39 dBc while the extracted THD still reads near −50 dBc.
     - high
     - The core is drawn with Kelvin emitter nets, and layout/core.py computes each emitter
       net's resistance from its squares for the extracted netlist (T2).
     - ``thd`` bench, row thd, after the trim on the extracted core with the emitter wires.
   * - S2
     - A 150 Ω shunt across yp and yn, with the preceding stage still driving 400 mVppd
       through 50 Ω per side, leaves 60% of the signal, so the search ends on an arbitrary
       code.
     - high
     - Matched series gates sit in yp and yn. During cal the yp gate opens and a shunt gate
       ties the Y pair's bases together, so both follow yn.
     - ``cal_live`` bench, rows offset_live_y and offset_live_y_high_supply, with
       four-level drive on Y during the trim.
   * - S3
     - level_up is weakest with slow devices at −40 °C, vlogic = 1.08 V and vcc = 3.6 V, a
       crossing that none of the three corners reaches.
     - medium
     - level_up is sized at that crossing, with pull-downs at least 20 times the
       cross-coupled PMOS.
     - ``level_up`` bench, rows level_up_delay and level_up_swing, and ``cal_live`` bench,
       row offset_live_y_high_supply.

Review of the first build
-------------------------

The first build was read and simulated block by block, one corner at a time, with probe
decks on a copy. Each finding is a measured case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The cal switch's gates were about 430 Ω at tt and 600 Ω at slow, because the NMOS
       halves did not conduct at Vgs = 1.2 V. With the gate-drain capacitance on each Y
       base they took 40% of the bandwidth at slow.
     - high
     - At a Y common mode of vcc − 1.3 V, 48 µm NMOS halves conduct beside 24 µm PMOS
       halves, for about 130 to 145 Ω. A lower common mode would push the Y pair's Vce past
       the headroom row.
     - ``ac_y`` bench, rows bandwidth, peaking and cal_switch_resistance, and ``headroom``
       bench.
   * - T2
     - The extracted core's THD depends on emitter-wire resistance that capacitance-only
       extraction does not see, about 2.7 dB per ohm of diode-minus-quad imbalance at fast.
     - high
     - The emitter nets are drawn Kelvin with the same metal on every instance.
       layout/core.py counts each net's squares and vias, refuses an imbalance above 1 Ω,
       and adds the resistors to the extracted netlist.
     - ``thd`` bench, row thd, after the trim with the logic acting, on the extracted core
       with the emitter wires.
   * - T3
     - The bandwidth leaned on an unplanned zero from the Y tails' drain capacitance across
       Ry. With the drains isolated in AC the slow bandwidth fell from 2.87 to 2.20 GHz.
     - medium
     - A cap_cmim of 10 × 10 µm (about 150 fF) across Ry, sized on the extracted core. The
       tails keep their size because they mirror 25 units of the bias reference.
     - ``ac_y`` bench, rows bandwidth and peaking, and the core_bandwidth row of
       signoff/apace_core.toml.
   * - T4
     - Rb·Idac was fixed while the ΔVbe that it cancels scales with T, so a die trimmed at
       27 °C read −6.85 mV at −40 °C and +5.16 mV at 95 °C.
     - high in use
     - Rb is rsil (+3100 ppm/K, near 1/T at 300 K).
     - ``drift`` bench over the 20 samples at tt, rows trim_drift_cold and trim_drift_hot.
   * - T5
     - The trim range was 32.2 mV at fast against a pre-trim offset of 11.8 mV rms, which
       is 2.7σ.
     - medium
     - The DAC current is doubled and Rb is 17.7 Ω of rsil, for at least 42 mV at every
       corner with a half step below 0.6 mV.
     - ``dac`` bench, rows trim_range_margin and trim_residual.
   * - T6
     - After a +FS trim the offset was about 8 mV σ at X = 0 and 16 mV σ at −FS, which is
       R7 measured.
     - medium
     - Fixed by the twin-half-cell core (R7). The output-referred trim at X = 0 that was
       planned first was dropped (V1).
     - ``cal`` bench over the 20 samples at tt, rows offset_zero_x and offset_negative_x,
       and the model in ``make records`` (doc/runs/records.md).
   * - T7
     - At cal exit the output jumped +345 mV, because each level shifter drove one output
       fast and the other slowly, so ycp floated, and the ycn dummy's gates were static.
     - medium
     - Both Y bases have the same series and shunt gates switched by the same edges, and
       cal falls one clock before done. U1 matches the edges of the two cal lines.
     - ``cal`` bench, rows cal_exit_step, cal_exit_step_fast_cold and cal_exit_settling.
   * - T8
     - rst_n reaches the asynchronous resets directly and cal is raised only at step 0, so
       a release near a clock edge can run the search without cal.
     - medium
     - A two-flop reset synchroniser (asynchronous assert, release on a clock edge) resets
       the search, and cal is set on every cycle up to the last bit.
     - ``logic`` bench, row logic_bench, which checks that rst_n reaches only the two
       synchroniser stages and releases reset at many clock phases. Icarus has no recovery
       timing, so only the structural check fails on the old controller.
   * - T9
     - The cal post step had no known-answer test and printed inf without a tone, the
       headroom worst was tested in one order, and the comparator was read 9.6 ns after its
       deciding strobe at a common mode that was not the followers'.
     - medium
     - Known-answer tests for the cal step, an error for a zero or non-finite tone, the
       headroom worst in either file, the comparator read at its deciding strobe at the
       followers' common mode, and the alternating-decision run as a bench.
     - pytest, ``comparator`` bench, row comparator_offset, and ``alternating`` bench, row
       comparator_alternating.
   * - T10
     - The power row counted the comparator idle, and the draw during the trim was not
       printed.
     - low
     - power_mw is the state after done (strobe low, code held), and power_trim_mw is the
       draw during the search.
     - ``power`` bench, rows power and power_trim.

Found in the runs outside CI
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - One of the 20 samples at fast gave 33.3 dB of Y feedthrough at X = 0 against 34 dB.
       A probe put the cause in the X pair's ΔVbe, with the tail sinks matched.
     - medium
     - The X pair has 32 instances a side in place of 16, which lowers that term by 1/√2.
     - ``make mismatch`` at slow and fast (doc/runs/mismatch_cal.md), and ``cal`` bench,
       row feedthrough_mismatch, at tt.
   * - M2
     - The datasheet gave the schematic core's 10 GBd eye for the drawn circuit, and
       neither document named the 50 Ω Y source or ruled out a trim at negative X.
     - medium
     - Stated in the datasheet and README.
     - No bench.

Review of the drawn core and the model
--------------------------------------

The build with the drawn core, the error model and the controller's flow was read block by
block and run on a copy. The crossings were rerun on the current design, the headroom was
run with the Y common mode moved, and the model was checked against independent solutions
and the kit's statistics. Each finding is a measured or worked case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The crossings record predated the last changes to the X pair, solver, clock start
       and controller, and never ran THD. On the current design two crossings came near
       their limits, the cal exit step at fast, −40 °C, 3.6 V (19.46 mV against 20 mV) and
       the cal gate at slow, 95 °C, 3.0 V (196.6 Ω against 200 Ω).
     - medium
     - ``make crossings`` also runs the thd and top benches and is rerun on the final
       design. Three rows of the project's own hold the near-limit crossings in CI. The cal
       switch gives both cal lines equal edges and matched injection, and 1 pF filter
       capacitors at the comparator's gates take its kickback at the strobe's release,
       which made most of the exit step.
     - ``make crossings`` (doc/runs/crossings.md). ``cal`` bench, row
       cal_exit_step_fast_cold, and ``ac_y`` bench, rows cal_switch_resistance_slow_hot and
       bandwidth_slow_hot, over the Y common-mode window.
   * - U2
     - The Y pair's Vce held only at the nominal Y common mode. With the common mode
       100 mV lower it reached 1.640 V against the 1.6 V limit at fast, 95 °C, 3.6 V with Y
       at twice full scale.
     - medium
     - The Y input common mode is a stated window from vcc − 1.35 V to vcc − 1.25 V,
       centred on vcc − 1.3 V, and twice full scale (800 mVppd) is the largest Y input.
     - ``headroom`` bench, rows vce_max_window and saturation_window, and ``ac_y`` bench,
       row cal_switch_resistance_window, each at both edges of the window.
   * - U3
     - A third of each load resistor was rsil, where the specification names rppd loads.
       The reason was sound, but the deviation was not listed.
     - medium
     - RL is all rppd again, centred on a best-fit K of 5.0 /V on the grid at tt. The gain
       at both ends of the temperature range is printed, and a gain-control loop around the
       block absorbs the drift in use.
     - ``ac_y`` bench, stretch rows gain_cold and gain_hot at tt, and ``top`` bench, rows
       function_fast_cold and function_slow_hot (V3).
   * - U4
     - The model's THD agreement rests on two thermal errors that cancel. The arrays'
       ohmic resistances are DC fits that include self-heating, and the whole thermal term
       of a core step is put on Ry, so the agreement holds at 100 MHz only.
     - medium
     - The DC decks run on a copy of the netlist with selft=0 on every npn13G2. Each array
       (Y pair, diodes, quad A, quad B, X pair, followers) has its own lagged term, measured
       on one kit instance at that array's current and Vce, so the Y term comes from the Y
       pair alone. The core step and its fit are gone. The Y response is fitted from an AC
       run with selft=0 from 1 MHz up.
     - ``model`` bench, rows model_thd (100 MHz) and model_thd_low (20 MHz) at tt, slow and
       fast.
   * - U5
     - quad_ohm is documented per array but used as the emitter-to-emitter value, while
       diode_ohm is per array. The fit's test makes its data with the same law and cannot
       see the difference.
     - medium
     - Every array's ohmic resistance is per array, and a converter's resistance is the
       whole emitter-to-emitter value.
     - pytest, test_pair_of_arrays_against_its_law and
       test_diode_pair_in_the_core_against_its_law, whose answers come from
       v = n·VT·ln(Ip/In) + r·(Ip − In).
   * - U6
     - The trim model's comparator sigma and DAC table are taken from tt and used at slow
       and fast. At the specification's 2 mV comparator sigma, 2 of 500 model dies exceed
       6 mV.
     - medium
     - benches/trim_params.py writes each corner's DAC table and comparator sigma (40
       samples) to model/trim_tt.csv, trim_slow.csv and trim_fast.csv. The records trim each
       corner on its own file, and again at 2 mV.
     - ``make trim-params`` and ``make records`` (doc/runs/records.md).
   * - U7
     - The model's mismatch leaves out the rsil statistics and the size terms of rppd, so
       RL's sigma is 16% low, and the follower offset enters with the wrong sign.
     - low
     - RL, Rb, Rx and Ry are drawn with the sheet, width and length terms of the kit's
       r3_cmc subcircuits, Rb through the diode-base shift. The follower offset comes off the
       output.
     - pytest, tests/test_mismatch.py and test_follower_offset_comes_off_the_output, and the
       offset against X in ``make records``.
   * - U8
     - The eye record's RLM is the smallest level spacing over the mean spacing, which
       shows half the deviation of the IEEE 802.3 ratio of level mismatch.
     - low
     - RLM is computed as IEEE Std 802.3, 120D.3.1.2 defines it (model/eye.py), in the
       records and in the eye bench.
     - pytest, tests/test_eye.py, and ``make records``.
   * - U9
     - test_short_sweep_fails is defined twice, so one never runs. The base-shift sign test
       asserts only a magnitude, three fits have no known-answer tests, and the drift
       bench's offset_return_mv is judged by nothing.
     - low
     - The two tests are named for their sweeps, the sign is asserted, fit_sink,
       fit_base_ohm and fit_conductance have synthetic known answers, and the drift bench
       prints the change of the held offset after the temperature steps as redraw_mv.
     - pytest, and ``drift`` bench, row trim_drift_redraw (at most 0.01 mV over the 20
       samples).
   * - U10
     - CI imported the klayout Python module for the tests of layout/core.py but neither
       installed nor checked it.
     - low
     - .ci/run installs the Python packages and fails with a clear message when python3
       cannot import klayout.db.
     - .ci/run.
   * - U11
     - The documents cited a CI run whose figures were committed nowhere, and
       benches/records.py typed in CI figures from another commit than the one cited.
     - low
     - benches/ci_report.py writes doc/runs/ci.md and doc/runs/ci_values.csv from
       signoff's report.json and values.csv of the cited CI run, and benches/records.py
       reads its transistor figures from doc/runs/ci_values.csv.
     - doc/runs/ci.md and doc/runs/ci_values.csv, and ``make records``.
   * - U12
     - Deck comments carried run logs, two notes were reference pages rather than failures
       with cause and fix, and this table's cells ran to paragraphs.
     - low
     - Deck comments are cut to one sentence of reason, the error model and trim model pages
       moved to doc/error_model.md and doc/trim_model.md, and this table's cells are
       shortened.
     - Reading.
   * - U13
     - THD after the +FS trim grows as X falls, because the log-domain offsets that the trim
       leaves stay while the fundamental shrinks. At FS/4, 11 of the 20 samples at tt
       exceed −40 dBc.
     - high in use
     - Fixed by the twin-half-cell core (W findings). The thd bench takes X after the trim
       as a parameter (x_after), and the records give the THD after the trim at FS/4, FS/2
       and FS over 500 model dies.
     - ``make thd-half-x`` (20 samples at tt at FS/2: −44.3 dBc worst, 0 of 20 above
       −40 dBc), ``make thd-quarter-x`` (1 of 20 at FS/4) and ``make records``.

Review of the two-point trim plan
---------------------------------

An output-referred DAC trimmed at X = 0 before the base trim at +FS was planned as the
first mode beyond the specification (T6), together with all-rppd loads (U3). The change was
worked by hand on an ideal tanh core with the model's mismatch shares, and the two-point
trim was dropped.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The quad A-against-B mismatch is constant in X but sits inside each quad's tanh, so
       an output trim at X = 0 moves it from offset into second harmonic. Over the model's
       draws 5.7% of dies at tt and 7% at fast exceed −40 dBc.
     - high
     - Not built. The +FS base trim stays the start-up trim.
     - ``cal`` bench over the 20 samples, stretch rows offset_zero_x and offset_negative_x.
   * - V2
     - The output DAC's 0.35 mV step and ±42 mV range contradicted each other, because a
       steered 7-bit DAC with that step reaches only ±22 mV.
     - medium
     - Moot, because the output DAC is not built.
     - None needed.
   * - V3
     - With all-rppd RL nothing opposes the 2re share's −0.1 %/K. At ff, bcs, −40 °C, 3.6 V
       the four-quadrant error is about 11 to 13% against the 10% function limit.
     - medium
     - RL is centred on K = 5.0 /V at tt (U3). The fast, cold crossing still misses and is
       listed in signoff/pending, and doc/notes/load-gain-at-crossings.md records three
       attempts.
     - ``top`` bench, rows function_fast_cold and function_slow_hot.

Review of the options for linearity at every gain
-------------------------------------------------

U13 showed the THD after the +FS trim falling apart below FS/2. Two options were studied on
an ideal tanh core with the kit's mismatch statistics, calibrated on the 20 transistor
samples. Option A keeps the shared diode pair and enlarges the quads, the Y pair, the
followers and RL. Option B splits the core into twin half cells, each quad with its own
diode pair and log-domain trim. B was chosen and is built. The figures below come from
``signoff sim`` runs of this build on the extracted core at tt unless a row says otherwise,
and the CI run gives every row at every corner (doc/runs/ci.md).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - In B the halves' Rb, diodes and Y sides are independent, so their noise adds in
       quadrature. A hand breakdown gives about 16.9 nV/√Hz at +FS and 30 nV/√Hz at FS/2.
     - medium
     - Open. The noise bench gives 17.4 nV/√Hz at +FS and 31.1 at FS/2 at tt on the
       schematic core. Diode halves of 16 a side gave 17.3, and a Y pair with split
       collectors 19.6, because its collector split adds partition noise that Ry does
       not degenerate (doc/notes/core-y-pair-split-collectors.md). Two Y pair halves of 8 a
       side are built, and the stretch row stays printed with its figure.
     - ``noise`` bench, figures input_nv and input_half_x_nv, stretch row noise.
   * - W2
     - Option A with quads at 32 a side and diodes at 16 breaks the ohmic cancellation of
       Iy = Ix, and 39% of dies exceed −40 dBc at FS/4.
     - high
     - Fixed. A is not chosen. In B each half has diodes of 8 a side on half of Iy, so the
       diode and quad currents per instance stay as in the single core, and the drawn
       diode-minus-quad imbalance is 0.41 Ω in half A and 0.45 Ω in half B.
     - ``thd`` bench, row thd, at every corner.
   * - W3
     - Option A's collector nodes grow from about 150 fF to 240–320 fF a side, which gives
       1.7 to 2.25 GHz at the slow, hot crossing.
     - high
     - Fixed. RL grew to 10 × 9.35 µm a side. The followers stopped at 8 a side, because 16
       a side missed the load's own 3 GHz row (doc/notes/load-bandwidth-collector-wiring.md),
       so the output side's offset sigma is about 1.5 mV rather than 1.2. The zero
       capacitor across each half's Ry was resized on the extracted core
       (doc/notes/core-twin-bandwidth-extracted.md): 2.83 GHz at the slow, hot crossing.
     - ``ac_y`` bench, rows bandwidth and bandwidth_slow_hot; ``load_alone`` bench, row
       load_bandwidth.
   * - W4
     - A sequential search in B (DAC A at +FS, DAC B at −FS, then a second pass in place)
       takes 49 cycles and leaves up to 1.2% of dies above 6 mV at +FS, because a pass in
       place cannot leave its 16-code block.
     - medium
     - Fixed. The controller sets a difference code at X = 0 and then a common code at the
       applied X, with no second pass, and done rises 725 ns after the reset release. Over
       500 model dies the worst offset at any X is 4.1 mV (fast).
     - ``cal`` bench, rows offset_mismatch, offset_zero_x, offset_negative_x (6 mV, of the
       project's own) and trim_time; ``logic`` bench; ``make records``; ``make
       mismatch-cal`` at slow and fast (worst of 20 samples 2.90 mV at +FS, 2.48 mV at
       X = 0 and 2.60 mV at −FS, doc/runs/mismatch_cal.md).
   * - W5
     - After B's trim the second harmonic follows a term that is constant in X (about
       2.5 mV σ), which no offset-only comparator at Y = 0 can see. At a comparator sigma of
       1 mV, 12% of dies exceed −40 dBc at FS/4.
     - high in use
     - Fixed for X from FS/2 to FS, which the datasheet guarantees. Over the 20 samples at
       tt the THD after the trim is −44.3 dBc worst at FS/2 and −39.4 dBc at FS/4 (1 of 20
       above −40 dBc). The model puts 0 of 500 dies above −40 dBc at FS/2 and 20 at FS/4
       at tt. The comparator's sigma is held at 1 mV by a row of the project's own.
     - ``make thd-half-x`` (row thd_half_x), ``make thd-quarter-x`` (stretch row
       thd_quarter_x), ``comparator`` bench, row comparator_offset_trim.
