Design notes
============

Figures here are from the schematic with estimated wire loads. Block
figures come from the design benches (``make blocks``, which runs
``signoff sim signoff/stoic.toml BENCH``), whole-input figures from
``signoff run signoff/stoic.toml``.

T-coil sizing
-------------

The coil is sized for the capacitance measured at the centre tap at 1.1 V
and typical conditions.

.. list-table::
   :header-rows: 1

   * - Part of C_L
     - fF
     - Source
   * - Clamp pair with its 10 fF wire load
     - 308
     - esd_cap bench at tt, 1 GHz
   * - CML input with Miller
     - 92
     - cml bench at tt, 1 GHz
   * - Coil substrate share at ct
     - 60
     - estimated outline
   * - Wiring
     - 25
     - estimate
   * - Total C_L
     - 486
     -

With R = 50 ohm and a damping factor of sqrt(2)/2, k = 1/3, L = 3 R^2 C_L / 8
= 456 pH per half, M = 152 pH and C_B = C_L / 8 = 61 fF. The interwinding
capacitance is estimated at 15 fF, so the MIM bridge capacitor is 46 fF
(4.63 um square, 45.7 fF measured at tt). The series resistance for Q = 8 at
5 GHz is omega L / 8 = 1.79 ohm per half.

The outline assumed for the substrate capacitance is a symmetric octagonal
spiral of 2.5 turns, 130 um across, with a 12 um metal 5 track about 1.1 mm
long. Magic's metal 5 area and fringe terms give about 130 fF, split 30 fF at
the pad end, 60 fF at the centre tap and 40 fF at the termination end.

Termination
-----------

Each leg is eight slices and the replica is a ninth, so the replica is one
leg scaled by 8 in impedance. A slice is built from one res_high_po_0p69
unit of 4.4 um (2.6 kohm at tt) so that its branches track each other.

.. list-table::
   :header-rows: 1

   * - Branch
     - Resistors
     - Switch (pfet_01v8, L = 0.15 um)
   * - fixed
     - five 4.93 um units in parallel
     - none
   * - bit 4
     - two units in parallel
     - 640 um
   * - bit 3
     - one unit
     - 320 um
   * - bit 2
     - two units in series
     - 160 um
   * - bit 1
     - four units in series
     - 80 um
   * - bit 0
     - eight units in series
     - 40 um

The fixed branch has no switch. With a switch there, its conductance would
fall with the switches' at ss, -40 C and 1.98 V and the trim range would
close at that corner. The replica's fixed branch is four fixed units and one
5.3 um unit, which makes it half an LSB weaker than a leg slice's less the
mean error of its switches. The LSB is about 1.8% of the termination.

The term_code design bench shows the cost of the large switches. At
5 GHz the off switches' drain junctions put their branches back in circuit,
so the differential termination at code 0 is 77 ohm at 5 GHz against 140 ohm
at DC. The search lands near code 8 at ff_cold, where this matters most, and
Sdd11 there is -16.3 dB.

Gain stage
----------

A 100 uA bench current mirrors 1:20 (4 um and 80 um, L = 0.5 um) into a 2 mA
tail. The pair is 56 um wide at minimum length, and each load is four
res_high_po_1p41 units of 2.3 um in parallel (about 200 ohm), since the
kit's end resistance is larger than 200 ohm for a single device. The cml
bench gives 5.6 dB and a 5.9 GHz pole at tt with the copy as load.

Design failures
---------------

Switch near threshold at ss, -40 C, 1.98 V.
   With 20 um per LSB switch, the search trimmed to 91.0 ohm at that corner.
   There the n-well sits 0.88 V above the tap, and the pfet_01v8's overdrive
   with its gate at 0 V is only a few tens of mV, so the replica's switches,
   which carry the calibration current, leave triode while the legs' do not.
   The switches were doubled to 40 um per LSB (14% of the branch at that
   corner), and the same corner now trims to 98.8 ohm.

Legs shorted in the schematic.
   The first termination schematic placed both legs at the same coordinates,
   so xschem joined their labels and tn floated. The legs are now drawn apart.

Receiver measures lost.
   ``.meas`` lines with ``par()`` read vectors that a ``save`` list had
   dropped, so ngspice failed at the end of the run. The receiver benches now
   measure in their control block.

Kit cells missing from the ac bench.
   A command bench receives only the cells it lists, so the gate drivers and
   the nor2b cell were unknown subcircuits. The ac bench now lists them.
