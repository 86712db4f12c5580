Design review
=============

The plan was reviewed before design by reading it against the requirements and working
concrete cases by hand. Nothing was simulated in the review itself. Each finding below
was taken into the design, and the last column names the bench or run that covers it.
Rows whose covering run does not exist yet say so.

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
     - The trim DAC sinks current from the diode bases through Rb (25 Ω), which moves the
       log-domain voltage itself.
     - ``cal`` bench over 20 mismatch samples (offset). THD after trim over the same
       samples and the model's trim yield over 500 seeds are still to come.
   * - R2
     - The ohmic resistance of the 16-instance arrays (re/16 about 1.8 Ω) adds a cubic
       term of the converter's size and opposite sign, so model and transistors disagree
       by 4.4 dB at tt.
     - high
     - Iy = Ix, so the term cancels to first order. The model will carry each array's
       resistance.
     - ``thd`` bench at every corner. The ``model_thd`` row is still to come.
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
     - Logic testbench (final code within half an LSB) and the ``cal`` bench.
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
     - ``top`` bench (function row) at every corner. The crossings fast and cold, slow and
       hot are still to be run.
   * - R7
     - The trim is referred to the diode pair and scales with X, so after a +FS trim the
       offset is about 8 mV σ at X = 0 and 17 mV σ at -FS.
     - medium
     - None in this build. Offset rows are defined at +FS, where the trim runs.
     - Offset against X from the model and one transistor run, still to come.
   * - R8
     - The cal gate's NMOS never conducts at the Y common mode, and a low-ohmic shunt would
       cost about 10% of the bandwidth.
     - low
     - A PMOS-carried gate of about 150 Ω. See S2 for the live-input case.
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
     - Not built yet: the core is not drawn. The layout script must compute the wire
       resistance of the diode and quad emitter nets and add it to the extracted core for
       the THD row.
     - Listed as pending with the core layout.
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
