Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked rows. They worked concrete cases by
hand. A second reading of the plan added case S1. Each finding below is fixed
in the design, and the last column names the run that now covers it. All
figures are from the schematic with estimated wire loads, made by
``signoff run signoff/stoic.toml`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator evaluated on the rising edge of cal_clk, the edge that
       changes the code, so each decision belonged to the previous trial. At tt
       the search ended near code 24 (88 ohm).
     - high
     - A nor2b cell clocks the comparator with the inverse of cal_clk while
       cmp_en is high, so it evaluates after 10 ns of settling. Bridge delays
       are set.
     - The trim bench ends at code 16 at tt, and the sweep of the replica
       against R_ext in the term_code design bench picks code 16. The logic
       bench checks that every decision is taken on its own trial code.
   * - R2
     - The replica's switches carry the calibration current while the legs'
       carry none, so the replica reads high, most at ss, -40 C, 1.98 V.
     - medium
     - Switches sized to 14% of their branch at that corner, the replica's
       fixed branch centred on the mean error, and the trim rows run at both
       supply ends.
     - term_trimmed at 1.62 V and 1.98 V at every corner. The trim bench
       prints replica_error_pct, which is 2.6% at ss_cold and 1.98 V and 0.7
       to 1.1% elsewhere (both include the deliberate half LSB).
   * - R3
     - Kickback of about 30 fC with 1 pF on ext only left 2.5 to 3 mV of
       differential error across the capacitor corners.
     - medium
     - About 2 pF of MIM on both comparator inputs and 1 pF more on rep.
     - The comp_offset design bench, with both input capacitances as drawn:
       offset sigma 1.6 mV over 30 mismatch samples at tt (``signoff sim``
       with ``--samples 30``), and -0.45 to +0.25 mV at the MIM corners.
   * - R4
     - With a fixed tail current the gain follows the load poly, so its floor
       is at ff_hot, not ss_hot.
     - medium
     - Gain sized for ff_hot.
     - gain row, 4.0 dB at ff_hot; cml design bench at ff_hot.
   * - R5
     - The CML input is about 85 fF per side with Miller and the output
       about 130 fF, so the output pole is near 6 GHz and the coil was sized
       for too small a load.
     - medium
     - The coil is sized from the measured clamp and CML capacitance.
     - cml design bench (92 fF input, 5.9 GHz pole at tt); bandwidth row,
       4.43 GHz at ss_cold.
   * - R6
     - The termination capacitance at tp and tn is 70 to 110 fF from the off
       switches' junctions and poly ends, worst at the lowest code.
     - medium
     - Budgeted, and the ac bench runs at the code that the search finds at
       each corner.
     - term_code design bench; sdd11 row, worst at ff_cold (-16.3 dB).
   * - R7
     - A coil of about 1 nH with Q = 8 needs a 12 um metal 5 track, with
       about 130 fF to substrate, not 30 fF.
     - medium
     - Substrate capacitance from an estimated outline, with the centre-tap
       share counted in C_L and the end shares in the coil model.
     - stoic_tcoil carries the outline and its split; sdd11 and sdd11_stretch
       rows.
   * - R8
     - A receiver run has about 3,000 nodes and takes minutes, so CI came to
       about 175 core-minutes.
     - medium
     - Calibration and data share one adaptive transient with a 5 ps
       ceiling, and CI's wall time is recorded.
     - One receiver run at ss_cold took 65 s (``signoff sim``); CI's wall
       time is in the README.
   * - S1
     - If cmp_en were high in reset, the comparator would evaluate with the
       calibration current still off and hold that result, and the first
       rising edge would take it as the MSB decision (83 ohm for a chip that
       needs code 6).
     - high
     - cmp_en resets low. The first rising edge after reset only raises it,
       and the MSB is decided on the second.
     - Every trim run parks cal_clk low and keeps the calibration current off
       for the first 20 ns of reset. The logic bench holds a wrong comparator
       state through reset with the clock parked and checks the result.
