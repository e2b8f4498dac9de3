Design review
=============

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator evaluated on the rising edge of cal_clk, the edge that
       changes the code, so each decision belonged to the previous trial. At
       tt the search ended near code 24 (88 ohm).
     - high
     - A nor2b cell clocks the comparator with the inverse of cal_clk while
       cmp_en is high, so it evaluates after 10 ns of settling. Bridge delays
       are set.
     - The trim bench ends at code 15 at tt, the code at which the term_code
       bench's sweep of the replica crosses 400 ohm. The logic bench checks
       that every decision is taken on its own trial code.
   * - R2
     - The replica's switches carry the calibration current while the legs'
       carry none, so the replica reads high, most at ss, -40 C, 1.98 V.
     - medium
     - 40 um switches per LSB (9% of their branch at that corner in the kit's
       combined models), the replica's fixed branch half an LSB weaker, and
       the trim rows run at both supply ends.
     - term_trimmed at 1.62 V and 1.98 V at every corner, extracted array.
       The trim bench prints replica_error_pct: 0.13 to 0.46% and 1.99% at
       ss_cold and 1.98 V, where the search trims to 98.75 ohm, with the
       switch error centred (H2). stoic_term's own row holds the replica
       error between -0.8% and 1.2% at tt, ss_cold and ff_hot.
   * - R3
     - Kickback of about 30 fC with 1 pF on ext only left 2.5 to 3 mV of
       differential error across the capacitor corners.
     - medium
     - About 2 pF of MIM at each comparator input, and equal outer networks
       (see P1).
     - comp_offset bench with both networks: 0 mV at tt, cap high and cap
       low, at 0.25 mV steps.
   * - R4
     - With a fixed tail current the gain follows the load poly, so its floor
       is at ff_hot, not ss_hot.
     - medium
     - Gain sized for ff_hot.
     - gain row, 4.05 dB at ff_hot; stoic_cml's own row (at least 3 dB) at
       ff_hot, 4.45 dB extracted.
   * - R5
     - The CML input is about 85 fF per side with Miller and the output about
       130 fF, so the output pole is near 6 GHz and the coil was sized for
       too small a load.
     - medium
     - The coil is sized from the measured clamp and CML capacitance.
     - cml bench (105 fF input, 5.4 GHz pole at tt, extracted); coil sized
       for the extracted C_L of 687 fF; bandwidth row.
   * - R6
     - The termination capacitance at tp and tn is 70 to 110 fF, worst at the
       lowest code, not at most 30 fF.
     - medium
     - The ac bench runs at the code that the search finds at each corner.
     - The drawn array has 139 fF of wiring on tp and 186 fF on tn, beyond
       the budget. The sdd11 row at ff_cold, -16.4 dB.
   * - R7
     - A coil of about 1.1 nH with Q = 8 needs a 12 um metal 5 track with
       about 130 fF to substrate, not 30 fF.
     - medium
     - Substrate capacitance from the outline with Magic's metal 5
       coefficients (see F2).
     - stoic_tcoil and the T-coil design note; sdd11 and sdd11_stretch rows.
   * - R8
     - A receiver run has about 3,000 nodes and takes minutes, so CI came to
       about 175 core-minutes.
     - medium
     - Calibration and data share one transient, and CI's wall time is
       recorded.
     - One extracted receiver run at ss_cold takes about 2.3 minutes in
       signoff sim (design notes, Run time). CI's wall time is in the README.
   * - S1
     - If cmp_en were high in reset, the comparator would evaluate with the
       calibration current still off and hold that result, and the first
       rising edge would take it as the MSB decision (83 ohm for a chip that
       needs code 6).
     - high
     - cmp_en resets low. The first rising edge after reset only raises it,
       and the MSB is decided on the second.
     - Every trim run parks cal_clk low with the calibration current off for
       the first 20 ns of reset. The logic bench toggles the clock ten times
       in reset and checks that the comparator model is never clocked (a copy
       with cmp_en reset high fails it).
   * - F1
     - The ac bench wrote its own .spiceinit, which dropped the kit's
       compatibility mode: the 1:20 mirror gave 2.35 mA and every ac figure
       was optimistic (gain 5.96 dB at tt, 0.6 dB high).
     - high
     - No bench writes a .spiceinit.
     - ac at every corner; each log says "Compatibility modes selected: hs
       a". Gain at tt read 5.33 dB on the first-cut schematic after the fix.
   * - F2
     - The coil outline (2.5 turns, 130 um) gave well under 1 nH against the
       1.2 nH that the model used, and the 25 fF of centre-tap wiring was in
       no netlist.
     - high
     - Outline chosen by the modified Wheeler expression to give R^2 C_L
       within 5%, substrate C from Magic's metal 5 coefficients, the centre-
       tap wire load in stoic_tcoil, coil sized from the measured C_L.
     - T-coil design note: 3 turns, 177 um, 1.712 nH against 1.718 nH; sdd11,
       bandwidth and eye rows at every corner on the extracted core.
   * - F3
     - The trim acts at DC only. Above about 0.5 GHz the off branches return
       through their switches' drain junctions, so the in-band termination is
       near the code-31 value at every code.
     - medium
     - Inherent to pfet switches at the tap end with the n-well at vdd.
       Drains stay shared, and the switches stay at 40 um per LSB because 35
       and 30 um overran the replica's error budget at ss, -40 C, 1.98 V.
     - ac bench prints zdd_3g_ohm: 81.5 to 84.1 ohm over the corners,
       extracted.
   * - F4
     - The CML tail sat 27 mV above saturation at ss_cold and gave 1.73 to
       1.79 mA, because the reference diode ran at a drain voltage that the
       tail never sees (at ss_hot it was out of saturation).
     - medium
     - The reference's drain is held at the tail's voltage by replicas of the
       input devices, and the tail is 480 um at L = 0.5 um.
     - cml bench prints tail_ma and tail_margin_mv: 2.003 to 2.029 mA and at
       least 108 mV (ss_hot, schematic) over the corners and crossings.
   * - F5
     - ext put the comparator's thin-oxide gate straight on a pin with no
       clamp.
     - medium
     - A clamp pair on ext and an equal one on rep, and 200 ohm of
       res_high_po before each comparator input.
     - trim rows at every corner with the clamps' leakage; comp_offset bench
       with both networks. No ESD event is simulated.
   * - F6
     - The ac grid (dec 40 from 10 MHz) had no point at 5 GHz, and the band
       check looked only at the data's ends.
     - medium
     - The sweep runs dec 40 from 50 MHz, which holds both band edges, and
       the band check refuses data without a point at each edge.
     - test_band_edge_not_a_point and test_edge_missing, which fail on the
       old check.
   * - F7
     - The eye is read at the best phase, which lies about 0.25 UI after the
       centre between crossings.
     - low
     - Both are printed. The eye row keeps the best phase.
     - receiver bench prints eye_centre_mv: 279 mV at tt against 310 mV at
       the best phase.
   * - F8
     - Hollow tests: the logic bench's check of clocking in reset could not
       fire, a gain-sign test read a magnitude, the pad-figure and eye tests
       passed on a wrong port run or phase rule, no case fed NaN, garbled eye
       files failed on length only, and two tests re-ran signoff's logic
       rows.
     - medium
     - Each test can now fail on its slip. The sign test and the two repeats
       are gone.
     - Each was run once on a patched copy: gain from the first port run
       alone (2 failures), best phase by the ones alone (2), no finite check
       (2), short lines skipped (2), the old band check (1), the centre
       without its half UI (4), cmp_en reset high (the logic bench reports
       the comparator clocked 9 times in reset).
   * - F9
     - The schematics were written by Python scripts, and their sizes lived
       in three places that disagreed.
     - medium
     - The .sch files are the source. The scripts, their data and their test
       are removed.
     - The sheets, as netlisted by make.
   * - F10
     - On the schematic at ss_cold and 1.98 V the replica read 2.51% high and
       trimmed to 98.7 ohm. R2 gives the extracted array's figure.
     - low
     - Budgeted within the 6%.
     - mismatch-worst: 30 samples of the trim bench at ss_cold and 1.98 V,
       98.52 to 100.33 ohm (``signoff sim``, 2026-12-23, after H2).
   * - P1
     - With 200 ohm on ext only, a 45 fC kick moved ext and rep unequally, a
       7.5 mV differential step of one sign.
     - high
     - rep has the same network as ext: a clamp pair, 1 pF of MIM for the pin
       and an equal series resistor, with 2 pF of MIM at each comparator
       input.
     - comp_offset bench with both networks (0 mV at the capacitor corners);
       term_trimmed_mismatch row, 99.14 to 101.62 ohm over 30 samples at tt.
   * - P2
     - A drawn cell is simulated from its extraction, so faults planted in
       its schematic reach no figure.
     - medium
     - Circuit faults sit in cells that stay schematic: the comparator's
       inputs swapped in stoic_rx and the bridge MIM's width entered ten
       times too large in stoic_tcoil. The missing via sits in stoic_term's
       own configuration.
     - The faults check: comp_inputs fails term_trimmed (142 ohm at tt),
       bridge_mim fails sdd11 (-1.2 dB at tt) and bandwidth (2.9 GHz),
       term_via fails lvs. With bridge_mim applied once by hand, the model
       bench's fitted bridge capacitance rose from 86 to 746 fF and the
       model's bandwidth fell from 4.04 to 2.86 GHz with the transistors'
       (model_bw stays met, so it has no fault entry).
   * - P3
     - Magic extracts each finger as a device, so narrow switch fingers would
       multiply the array's device count and CI's time.
     - medium
     - Switch fingers of 40 um (bit 0 as two of 20 um): 544 transistors and
       418 resistors extracted.
     - One extracted receiver run at ss_cold takes about 2.3 minutes in
       signoff sim (design notes, Run time). CI's wall time is in the README.
   * - P4
     - Extraction is capacitance only, so the tp, tn and tap buses'
       resistance reaches no figure.
     - medium
     - tp, tn, tap and rep are fed at the replica column on wide metal, and
       their resistance is computed from the kit's sheet values.
     - Termination design note: about 0.26 ohm on tp and 0.23 ohm on tn,
       0.5% of the differential termination that the replica does not see,
       and 14 uV on the replica's 400 mV.
   * - P5
     - With the in-band termination below 100 ohm, the pad sees other than
       200 mVppd at high frequency.
     - low
     - The receiver prints the pad's differential peak-to-peak swing.
     - receiver bench prints pad_ppd_mv: 235 mV at tt.
   * - G1
     - The clamps' current path narrowed to one 0.23 um metal 1 strap per
       diffusion strip, about 74 mA each at the 1.33 A HBM peak, nine times
       the density that sized the buses.
     - high
     - One density, 0.1 A/um^2 over metal cross-sections and cut areas,
       for every section. 64 fingers of 6 um, drains rising through vias
       along each strip to a metal 4 plate, sources to both ring sides in
       metal 1 and 2.
     - Clamps design note, zap path table: the narrowest section is the
       side strap at 0.097 A/um^2. DRC and LVS of stoic_esd.
   * - G2
     - Each guard ring was contacted to metal on its bus side only, and the
       pad's n+ drain sat 7 um from the pfet's n-well with one ring each.
     - high
     - Rings contacted on all four sides, two more contact rows outside each,
       and a second ring of n tap in its own n-well, tied to vdd, about the
       nfet.
     - Clamps design note, rings, and the layout picture. DRC and LVS of
       stoic_esd.
   * - G3
     - tp carried 139 fF of wiring and tn 186 fF, because tn ran under the
       ring across every column's drain and tap risers.
     - medium
     - tn mirrored to tp's route, and metal 2 dummies tied to vss under tp
       where risers pass under tn.
     - stoic_term's extraction: 163.9 and 166.8 fF. The ac bench prints
       scd11_db in a row with no limit (-69.7 dB at tt).
   * - G4
     - The esd_cap row sat 1.3% above its measured ss_hot value, so it
       guarded no budget.
     - medium
     - The bound is set from the coil's design: 643.9 fF at tt in a C_L of
       916.5 fF, plus 5% of that C_L, 690 fF. The coil was resized once for
       the redrawn pair (3 turns, 207 um, 2.297 nH).
     - esd_cap row (616 to 672 fF), sdd11 and bandwidth rows.
   * - G5
     - The eye's condition is 200 mVppd at the pad, but 400 mVppd open
       circuit behind 50 ohm a side into an input of about 108 ohm at DC
       settled at 206.6 mVppd at tt, so the eye was read on 3% more swing.
     - medium
     - The PRBS sources are 384 mVppd open circuit (390 mVppd at 8 Gb/s,
       whose shorter runs settle less far). stoic.eye reads the pads'
       differential voltage 0.02 UI before the end of each of PRBS7's longest
       runs and prints pad_settled_mv beside the peak-to-peak pad_ppd_mv.
     - receiver and receiver_8g at every corner: pad_settled_mv 198.5 to
       201.6 mVppd at 6 Gb/s and 197.0 to 203.7 at 8 Gb/s in CI. The eye at
       ff_hot fell from 233.7 to 224.9 mV.
   * - G7
     - R_ext returns at the bench's vtap node and the replica at the on-chip
       tap, so the replica's 1 mA through the vtap pin is an offset that no
       budget carried, nor the calibration currents' mismatch.
     - low
     - Both are in the notes' error budget (0.1% for 0.5 ohm within the
       0.6% share, 0.5% for the currents), and the datasheet states the
       Kelvin return and the 0.5% match.
     - reading the datasheet's operating conditions and the notes' budget.
   * - G8
     - The comparator bench did not reset the decision delay before a
       measure, so a failed one kept the previous cycle's value, and a
       missing flip only printed a message while ngspice exited 0.
     - medium
     - Each time measure starts from -1 and is tested, and a missing flip or
       decision quits with status 1.
     - comp_offset bench. Copies outside the repository with a ramp that
       never crosses and with a 0.1 ns decision window exited 1, and
       ``signoff sim ... comp_offset --corner tt`` reported the failure; the
       unchanged bench gave the same offset and decision time as before
       (2026-12-23).
   * - G9
     - The co-simulated search drove its outputs 100 ps after the clock,
       while the routed logic takes over 2 ns, and the 3 ns output budget
       rested on one hand run.
     - medium
     - The flow writes each corner's worst output arrival, which the flow
       bench prints as output_delay_ns (2.265 ns at the slow corner). The
       d_cosim delay is 2.27 ns in every deck, and the flow_output_delay row
       fails if the routed logic becomes slower.
     - flow_output_delay row; trim, ac and receiver rows at every corner with
       the delay.
   * - G10
     - The documents contradicted one another, the noise came from a hand
       run, the datasheet gave no block sizes, views or limits on the
       calibration inputs, and the notes read as a history.
     - medium
     - A noise bench (``make blocks``). The datasheet gained block views and
       sizes, operating conditions with limits and a caption naming each
       plot's run. The notes became a reference manual of about 730 lines,
       with the history in this document.
     - reading the documents; the noise bench at five corners.
   * - G11
     - The extracted receiver runs held the step at 5 ps through the 170 ns
       of the search, 12 to 21 core-minutes each, which set CI's time.
     - medium
     - The transient's largest step is 50 ps. The PWL drive's corners are
       breakpoints, so the data edges keep a fine step.
     - One ss_cold run fell from 467 s to 109 s of ngspice; the eye at tt
       moved by 0.71 mV. CI's wall time is in the README.
   * - H1
     - With the search's outputs at the routed delay and one cycle a trial,
       the replica's switches on the legs' bit-4 bus (11 pF on one inv_16)
       had not turned off at the bit-3 decision at ff_hot and 1.62 V. The
       comparator input was 37 mV from its settled value, and the search ended
       at code 7, 109.4 ohm.
     - high
     - Tried on that corner with the outputs 2.34 ns late: drivers sized to
       their loads (four, two and one inv_16, inv_8, inv_4 on bits 4 to 0)
       found code 11 but left 4.5 mV (6.3 mV with the outputs 3 ns late).
       Each later trial is now held for two cycles with the comparator idle
       in the first, so a code settles 27.7 ns before its decision; done
       rises 192 ns after release instead of 110 ns.
     - trim_settle row at every corner and both supply ends: 0.06 to 0.22 mV
       in CI against 1 mV; term_trimmed at every corner.
   * - H2
     - The error budget added to 6.4%, the switch share stopped at 1.6% while
       2.6% was measured, and settling had no share.
     - high
     - The replica's fifth unit went from 5.3 to 5.0 um, which moves the
       switch error from -0.20 to +1.77% to -0.97 to +1.14% over the corners
       and both supply ends. The budget has the plan's shares, settling
       included, with 0.1% of margin added linearly and 0.8% in quadrature.
     - term_trimmed at both supply ends: 98.75 to 101.82 ohm in CI;
       mismatch-worst 98.52 to 100.33 ohm; stoic_term's replica_error row.
   * - H3
     - Two agreeing searches filter noise but give no hysteresis: with about
       0.5 mV of comparator noise against a 6.7 mV LSB, a result on a code
       boundary would step the legs every few searches and back. At tt the
       boundary is the carry from 01111 to 10000, and drivers not sized to
       their 0.7 to 7.7 pF buses pass through code 0 or 31 for nanoseconds
       (82 to 132 ohm with one inv_16 on bit 4, drivers bench run by hand on
       the extracted array).
     - medium
     - A step against the last one needs 16 agreeing searches, a step in the
       same direction two. Each code bit drives its bus through a buffer and
       a clkinv stage at about 0.12 pF of bus per unit of drive (the
       replica's at 0.06 pF), so the five gates cross half the supply within
       0.1 ns of each other at tt. The termination only rises during a step,
       to 127 ohm for a few hundred picoseconds at tt, because a pfet
       switch stops conducting early in its gate's rise and starts late in
       its fall.
     - Logic bench: 2,000 searches with a comparator answering at random at
       code 16 stepped the legs once (321 steps with two-search agreement
       alone). Step bench at tt: 0 bit errors and a 278.9 mV eye over the 254
       bits around the step from 01111 to 10000 (``signoff sim``,
       2026-12-23). Drivers bench: edges within 107 and 132 ps at tt.
   * - H4
     - Tracking would keep 2 mA of calibration current flowing from the tap's
       source, 4.1 mA in all instead of 2.1 mA.
     - medium
     - Each rising edge of track asks for one search, and cal_on is high from
       one cycle before its first trial to its last decision (220 ns at
       50 MHz), so the system switches the currents. At one search every
       10 us the average is 44 uA.
     - Track bench at every corner with the currents switched by cal_on;
       logic bench checks cal_on's timing; the datasheet states the average.
   * - H5
     - CI already took 30 to 61 minutes on 8 cores, and the modes add a track
       bench, a power-down bench and the step bench with nothing taken away.
     - medium
     - The track bench runs the calibration path alone for 0.9 us with a
       1 ns largest step, two requests after a power-up trim one or two LSB off
       (about 80 s of ngspice at tt, 2.2 minutes with its extraction), the
       step bench runs at tt alone, and the logic bench carries the long
       cases.
     - CI's ``.ci/run`` on a clean clone on 2026-12-23: 1785 s on 8 cores
       (``nproc``), against 2261 s before the modes; the trim bench and the
       ac bench's search now let the step grow to 250 ps where no data flows
       (the trim bench at tt 55 s of ngspice instead of 132 s, same figures).
   * - J1
     - Half of the clamp pair's 644 fF at tt was wiring (322 fF at io), which
       cost 0.4 GHz of bandwidth and 2 dB of Sdd11 when the coil was resized
       around it; the -15 dB stretch row was missed at ff_cold.
     - medium
     - The drains rise through vias to a metal 3 band and a metal 4 spine
       clear of the rails, and the sources carry metal 1 widened in steps
       with metal 2 only near their ends, every section still at
       0.1 A/um^2. The wiring at io is 221.9 fF, not the aim of about
       160 fF, because the kit's generated devices alone carry 134 fF; the
       coil was resized for the pair as drawn.
     - esd_cap row, at most 583 fF from the coil's design C_L (543.4 fF at
       tt); the notes' zap-path table read from the GDS; sdd11, its stretch
       row and bandwidth in CI.
   * - J2
     - flow_output_delay's bound sat 0.2% above its result, with the cosim
       delay set to the same figure.
     - medium
     - The cosim's output delay is the 3 ns output budget and the flow row
       holds the routed logic to 3 ns.
     - flow_output_delay (2.62 ns) and trim_settle at both supply ends in
       CI, with the logic's outputs 3 ns late.
   * - J3
     - README carried no table of results.
     - low
     - README opens with the IP, its block diagram and a table of every row
       of the specification: limit, worst figure and corner, view and run.
     - README.
   * - J4
     - The termination at the pads at 50 MHz (113 to 114 ohm) was not given,
       and the coil model's flat 3.37 ohm was in circuit at DC.
     - low
     - Each half's series resistance is the kit's res_generic_m5 over half
       the track, plus a skin branch that gives Q = 8 at 5 GHz. The ac
       bench reports Re Zdd at the pads at 50 MHz and 5 GHz, and the
       datasheet gives it beside the termination at tp and tn.
     - zdd_50m and zdd_5g reported rows.
   * - J5
     - The trim bench read the comparator's input at fixed instants, so a
       change of the search's timing would measure other instants.
     - low
     - The window of each evaluation runs from the comparator clock's rise
       at 10% of the supply to the start of its fall, each instant from
       ``meas ... when`` preset to -1, and a missing one ends the run with
       exit status 1 (shown once on a copy cut off at 220 ns).
     - trim_settle row.
   * - J6
     - The worst Sdd11 lay at 5 GHz, where Re Zdd rose to 124 to 148 ohm,
       while the notes blamed the in-band termination.
     - medium
     - The zdd bench and runs that change one element at a time name the
       cause: the array's off branches conduct through their switches'
       junctions above a few hundred megahertz, and the coil, built for a
       50 ohm far end, turns the array's fall into a rise at the band edge.
       Zdd is plotted at tt and the worst corner.
     - zdd bench (``make blocks``); ac bench; the datasheet's Zdd curve.
   * - K4
     - Cutting the clamps' wiring moves the coil, its series resistance and
       the pads' settled amplitude, which no row held; esd_cap's bound would
       sit far above the new pair.
     - medium
     - The drive is scaled at each corner so that the pads settle at
       200 mVppd, a row holds 196 to 204 mVppd, and esd_cap's bound is the
       pair at tt plus 5% of the coil's design C_L.
     - pad_settled row; esd_cap row.
   * - K5
     - Choosing the flattest Zdd could have moved L, k or C_B off the
       specification's rule.
     - low
     - The rule stays exact. The coil is designed for the fast corners' C_L
       (783 fF), which balances the array's dip near 1.15 GHz against the
       rise at 5 GHz at ff_cold; the elements outside the rule were tried and
       left as they are.
     - the notes' coil values against L = 3 R^2 C_L / 8, k = 1/3 and
       C_B = C_L / 8; sdd11 rows.
   * - L1
     - Sdd11 and Zdd figures omitted the benches' 50 fF on each pad; cal_on
       was given 12 edges high, not 11.
     - low
     - Load stated beside those figures; 11 edges, 220 ns, 44 uA.
     - ac bench's port deck; logic bench's search_edges.

Figures of R1 to H5 are from CI's ``signoff run signoff/stoic.toml`` on
2026-12-23, with the clamps, the termination array and the gain stage
extracted and the coil, the comparator and the drivers schematic, and those
of J1 to K5 from CI's run on 2026-12-24, with every cell but the coil
extracted, unless another run is named. R1 to R8 were found in the plan before design, S1 in a second reading
of it, F1 to F10 in the first cut (read as netlists, benches and waveforms,
and re-measured at tt with independent decks), P1 to P5 in the plan as
changed after the first cut, G1 to G11 in the drawn core, H1 to H5 in
the plan for the modes, J1 to J6 in the core after the clamps, timing and
documents, K4 and K5 in the plan for the equalizer, and L1 in the
documents after them.

Design history
--------------

These are the figures of designs and runs that have since changed, grouped by
block, each with the run that made it. The design notes give the design as it
stands.

T-coil
~~~~~~

Before the clamps were sized for the zap current, the coil was sized by the
modified Wheeler expression for a C_L of 687 fF, with the first drawn clamp
pair at 437.6 fF: 3 turns, 177 um, 1.712 nH (F2). It was resized once, for the
redrawn pair (G4), to the outline in the design notes.

Clamps
~~~~~~

Before the zap path was sized (G1), the extracted pair read 437.6 fF at tt on
the esd_cap bench, with 137 fF of wiring at io.

Termination
~~~~~~~~~~~

Narrower switches were tried at ss_cold and 1.98 V on the schematic, to lower
their junction load on tp and tn. Only 40 um per LSB
kept the replica near its 2.5% share of the error budget, so the switches
stayed at 40 um. The 40 um row is the figure in F10.

===================  ===============  ====  =============  =============
Switch per LSB (um)  Share of branch  Code  Trimmed (ohm)  Replica error
===================  ===============  ====  =============  =============
40                   8.8%             23    98.71          2.51%
35                   10.2%            24    97.61          3.31%
30                   12.5%            25    96.70          4.77%
20                   21.2%            31    90.65          11.1%
===================  ===============  ====  =============  =============

In the first drawn array ``signoff run signoff/stoic_term.toml`` gave 139.4 fF
of wiring on tp and 185.5 fF on tn from the extracted layout (G3). Mirroring
tn to tp's route alone left 137.4 and 167.6 fF in a hand extraction with
signoff's settings, and the vss dummies under tp brought the buses to the
figures in the design notes. With the buses balanced but before the clamps
were redrawn and the coil resized, ``signoff sim signoff/stoic.toml ac
--corner tt`` on the extracted array gave an Scd11 of -69.7 dB at code 16. An
earlier CI run, also before the clamps were redrawn, gave 99.14 to 101.62 ohm
over 30 mismatch samples of the trim bench at tt (P1).

Receiver run time
~~~~~~~~~~~~~~~~~

Until the step was allowed to grow (G11), the receiver benches ran ``tran 5p``
with no maximum step, which held every step to 5 ps through the 170 ns of the
trim. A receiver run on the first cut's schematic had taken 65 s, and Magic
extracts every finger of the array as a device. In CI the ten extracted
receiver runs went five at a time beside the other benches and took 12 to 16
minutes each in one run on 2026-12-23, about 21 in another and 7 to 9 in a
third. In an earlier CI run, on a machine loaded by other jobs, they passed
signoff's default limit of 30 minutes a run.

In ``signoff sim`` on 2026-12-23, with the extracted clamps, array and gain
stage and two runs at once on 8 cores (``nproc``), the receiver bench at
ss_cold took 467 s of ngspice (505 s with its extraction) before the change
and 109 s (141 s) after it. In the matching runs at tt the eye went from
309.51 to 308.80 mV and the centre eye from 278.54 to 278.31 mV, with no bit
errors, the same code (10000) and supply current, and a pad swing 0.46 mV
larger. The receiver_8g bench at tt went from 280.44 to 279.67 mV (centre eye
250.67 to 250.23 mV).

Model
~~~~~

With the earlier clamps and coil, tests/faults/bridge_mim.patch was applied
once to a copy of the project, followed by ``make netlists`` and the model
bench at tt (P2). The fitted c_bridge rose from 86.2 fF to 746 fF, with l, k,
r, c_a, c_ct and c_b unchanged. The model's bandwidth fell from 4.04 to
2.86 GHz and the transistors' from 4.01 to 2.85 GHz, and Sdd11 rose from -20.8
to -1.1 dB (model) and from -20.2 to -1.2 dB (transistors). bw_err_pct was
0.27%, so the model follows the fault and model_bw stays met.

The records from the model (``make records``) were run on 2026-12-23 with the
earlier clamps (437.6 fF at tt) and coil (644 pH a half), with the parameters
that the model bench fitted at each corner. They were rerun on 2026-12-23
with the redrawn clamps, the resized coil and the replica on its own gate
bus: the termination at every code moved by at most 0.03 ohm, the drift and
R_ext tables below are unchanged, and Sdd11 at tt reads at most -13.3 dB
(code 0). The design notes give those records, with tracking.
Termination against code, drift and R_ext depend on the legs alone, whose
fitted G0 is unchanged at every corner since and whose g_0 at tt moved by 0.4%
(0.3995 to 0.3980 mS). The Sdd11 record depends on the coil and clamps and is
out of date. The table gives the differential resistance at DC at each code and
corner in ohm (``make record-codes``) and, at tt, the model's pad-to-output
Sdd11, real part of Zdd at 3 GHz, gain and bandwidth with only the code changed
(``make record-sdd11``). 100 ohm lay inside the range at every corner, with
codes 8 (ff_cold) to 25 (ss_hot) nearest it. In band the legs were near their
code-31 value at every code, and the real part of the termination alone at 3
GHz was 73.3 to 75.5 ohm at tt and 62.9 to 87.5 ohm over the corners. Every
code met the -10 dB Sdd11 limit, code 0 the worst at -13.75 dB, and at code 16
the model read 0.6 dB better than the extracted transistors.

====  ======  ======  =======  =======  ======  ======  ======  ======  =======
Code  tt      ss_hot  ss_cold  ff_cold  ff_hot  Sdd11   Re Zdd  Gain    BW (GHz)
                                                (dB)    (ohm)   (dB)
====  ======  ======  =======  =======  ======  ======  ======  ======  =======
0     142.38  167.74  155.45   120.73   130.23  -13.75  82.88   5.882   3.919
1     138.65  163.31  151.51   117.61   126.79  -14.25  82.99   5.875   3.927
2     135.10  159.10  147.78   114.64   123.52  -14.77  83.11   5.867   3.934
3     131.74  155.11  144.22   111.83   120.42  -15.32  83.22   5.860   3.942
4     128.53  151.31  140.83   109.15   117.47  -15.89  83.34   5.853   3.949
5     125.48  147.70  137.59   106.59   114.67  -16.48  83.45   5.845   3.957
6     122.57  144.25  134.50   104.15   111.99  -17.11  83.57   5.838   3.965
7     119.80  140.96  131.54   101.82   109.44  -17.76  83.68   5.830   3.972
8     117.14  137.82  128.72   99.59    107.00  -18.46  83.80   5.823   3.979
9     114.60  134.81  126.01   97.46    104.66  -19.19  83.92   5.816   3.986
10    112.17  131.94  123.42   95.42    102.43  -19.98  84.04   5.809   3.994
11    109.84  129.18  120.92   93.46    100.28  -20.27  84.15   5.801   4.001
12    107.60  126.53  118.53   91.58    98.23   -20.38  84.27   5.794   4.008
13    105.46  124.00  116.23   89.77    96.26   -20.49  84.39   5.787   4.015
14    103.39  121.56  114.02   88.03    94.37   -20.59  84.51   5.780   4.022
15    101.41  119.21  111.89   86.36    92.55   -20.68  84.63   5.773   4.029
16    99.50   116.96  109.83   84.75    90.80   -20.78  84.75   5.765   4.036
17    97.66   114.78  107.86   83.20    89.11   -20.88  84.86   5.758   4.043
18    95.89   112.69  105.95   81.71    87.48   -20.97  84.98   5.751   4.050
19    94.18   110.67  104.11   80.27    85.92   -21.06  85.10   5.744   4.057
20    92.54   108.73  102.33   78.88    84.41   -21.15  85.22   5.737   4.064
21    90.94   106.85  100.61   77.53    82.95   -21.20  85.34   5.730   4.071
22    89.41   105.03  98.95    76.24    81.54   -21.23  85.47   5.723   4.079
23    87.92   103.28  97.34    74.98    80.17   -21.27  85.59   5.716   4.086
24    86.48   101.58  95.78    73.76    78.86   -21.31  85.71   5.709   4.093
25    85.09   99.94   94.27    72.59    77.58   -21.35  85.83   5.702   4.100
26    83.74   98.35   92.81    71.45    76.35   -21.39  85.95   5.695   4.107
27    82.43   96.81   91.40    70.34    75.15   -21.42  86.07   5.688   4.114
28    81.17   95.32   90.02    69.27    73.99   -21.46  86.20   5.681   4.122
29    79.94   93.87   88.69    68.23    72.87   -21.50  86.32   5.674   4.129
30    78.75   92.46   87.40    67.23    71.78   -21.54  86.44   5.667   4.136
31    77.59   91.10   86.14    66.25    70.72   -21.58  86.56   5.660   4.143
====  ======  ======  =======  =======  ======  ======  ======  ======  =======

``make record-drift`` trimmed the code at one end of the temperature range and
held it at the other, at the same process and supply. Three of the four cases
missed the 94 to 106 ohm limit, because res_high_po rises by 6 to 7.5% from
-40 C to 125 C and the code found at power-up is held.

==========  =======  ====  =============  ============  ==========  ===========
Trimmed at  Run at   Code  At trim (ohm)  At run (ohm)  Change (%)  94 to 106 ohm
==========  =======  ====  =============  ============  ==========  ===========
ss_cold     ss_hot   21    100.61         106.85        +6.20       not met
ss_hot      ss_cold  25    99.94          94.27         -5.67       met
ff_cold     ff_hot   8     99.59          107.00        +7.43       not met
ff_hot      ff_cold  11    100.28         93.46         -6.81       not met
==========  =======  ====  =============  ============  ==========  ===========

``make record-rext`` set R_ext to 396 and 404 ohm, which moves the target to
99 and 101 ohm. Every case stayed within the 94 to 106 ohm limit, with errors
of -1.8 to +1.8%.

=======  ===============  ==================  ==================
Corner   Code at 400 ohm  396 ohm: code, ohm  404 ohm: code, ohm
=======  ===============  ==================  ==================
tt       16               16, 99.50           15, 101.41
ss_hot   25               26, 98.35           24, 101.58
ss_cold  21               22, 98.95           21, 100.61
ff_cold  8                8, 99.59            7, 101.82
ff_hot   11               12, 98.23           11, 100.28
=======  ===============  ==================  ==================
