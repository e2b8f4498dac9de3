Design notes
============

stoic_rx is the whole input. Each pad drives a bridged T-coil whose centre tap
carries a clamp pair and one gate of the CML gain stage, and whose far end is
one 50 ohm leg of the termination. The two legs meet at the tap, which the
board holds at 1.1 V. At power-up stoic_sar searches for the code at which a
replica slice of the array matches an external resistor, and the legs take
that code. Later searches on request track temperature, and en powers the
gain stage down.

Every cell but the coil is simulated from its extracted layout (capacitance
only): the clamps, the termination array, the comparator with its input
networks, the gain stage and the kit's standard cells. The coil is a lumped
model. Each figure names its run and date. Runs dated 2026-12-23 had the
comparator, its input networks and the kit's cells as schematics and the
earlier clamps and coil, and are named as such where they remain. ``make
blocks`` runs the block benches at the five corners.

Whole input
-----------

The ports are those of the datasheet's Pins section. stoic_rx.spice holds four
levels below stoic_rx: stoic_front (coils, clamps on the centre taps, gain
stage), stoic_cal (array, comparator with its two input networks, the gate
drivers and the comparator's clock gate), stoic_trim (stoic_cal with the
co-simulated search) and stoic_rx_core (stoic_front and stoic_cal, for the ac,
model and noise benches, which hold the codes with sources).

While rst_n is low the legs' code and the replica's code rcode are 10000,
cmp_en and done are low, cal_on is high, the comparator is held in precharge
and the calibration current is on, so ext settles at 0.7 V and rep at 1.1 V
less 1 mA times the replica. The first rising edge of cal_clk after release
only raises cmp_en, and the comparator evaluates the MSB's trial on the rcode
held since reset in the following low half of cal_clk (the nor2b cell's
output). The next rising edge takes the decision. If ext is above rep (q = 1)
the replica is too high and the bit stays set, otherwise it is cleared, and the
next lower bit is set for trial on rcode. The same edge lowers cmp_en, so the
comparator stays in precharge for one cycle while the new code settles, and the
edge after raises it again. A trial code therefore settles for 27 ns before its
decision: 30 ns less the logic's 3 ns output budget (see Trim logic flow).

The replica's switches have their own bus (rb) and drivers, a sixteenth of the
legs' load, so a trial moves them within 0.4 to 0.6 ns of the drivers' inputs
(see Gate drivers). The trim bench prints settle_mv, the largest change of the comparator's input
(rep less ext) over the five evaluations, each from the comparator clock's
rise through 10% of the supply, before the tail conducts, to the start of its
fall through 90%, just before the reset. The bench takes these instants from
the clock itself, so a change of the search's timing moves them with it, and a
missing edge or value stops the run with exit status 1 (shown once on a copy
of the tt run cut off at 220 ns, which ended "no comparator clock edges for
decision 5"). The clock's kicks move ext and rep alike, so the difference is
what the decision sees. The trim_settle row holds it under 1 mV (0.15 LSB) at
every corner and both supply ends. In CI's ``signoff run`` of 2026-12-24 it
read 0.08 to 0.26 mV (most at ss_hot and 1.62 V).

The fifth decision, on the tenth rising edge after release, ends the search.
On that edge the legs take rcode, done rises and cal_on falls, so the legs
never see a trial code and sit at 10000 until then. In the trim and receiver
benches rst_n rises at 50 ns and cal_clk first rises at 60 ns, so done rises
3 ns after the edge at 240 ns. The calibration current can then be switched
off, the state in which the supply current is specified.

Tracking
~~~~~~~~

Once done is high, each rising edge of track requests one search on the
replica alone. track is asynchronous, so it passes two flip-flops before its
edge is taken. The edge that accepts a request raises cal_on, the next puts
the first trial 10000 on rcode, the next raises cmp_en, and the five
decisions follow as at power-up. cal_on falls on the edge of the last
decision, 11 edges (220 ns at 50 MHz) after it rose. rcode keeps the result
between searches.

The legs move one LSB towards the replica's result on the edge that ends a
search, once enough successive searches agree on the direction: two when it is
the direction of the legs' last step (or there has been no step since reset),
16 against it. A search that finds the legs' own code, or the other direction,
restarts the count, and a step clears it. A result that sits on a code
boundary comes out either way with the comparator's noise, and the 16
searches keep the legs from toggling there. ngspice's transient has no noise,
so the logic bench shows this with a comparator that answers at random at code
16 for 2,000 searches (fixed seed): the legs stepped once, where agreement of
two alone would have stepped 321 times. A step moves the termination by 1.6%
(code 25) to 2.4% (code 4) over the codes that the trim reaches (the model's
record of every code).

A request that arrives during a search, or while en is low, is held (one
deep) and served when the search ends or en rises. A track held high through
reset counts as one request after the power-up search. rst_n during tracking
returns both codes to 10000 and starts a power-up search.

The track bench runs stoic_trim alone, with the calibration currents switched
by cal_on as the system switches them. R_ext is 410 ohm (2.5%, about 1.5 LSB,
high) through the power-up search and then 400 ohm, which stands for a drift of
the array against R_ext after power-up, and two requests 300 ns apart follow.
It prints the termination after the power-up search and at the end, the legs'
and the replica's codes, the number of leg steps (changes of more than 0.5%
between two samples, 15 ns after each rising edge of cal_clk) and the largest
such change (step_pct). At tt the search ended at code 14 (103.39 ohm), and
one step of 1.92% took the legs to code 15 (101.41 ohm), the code of the trim
bench. In CI's ``signoff run`` of 2026-12-24 every corner took one step, of
1.65 to 2.24%, and ended within 100.29 to 101.82 ohm. At ss_hot the power-up
search ended two LSB low (code 23, against the replica's 25 at 400 ohm), so
after the bench's two requests the legs stood at 24 (101.58 ohm), one LSB
short, and a further step needs two more requests. The logic bench shows
convergence from several LSB away.

Power-down
~~~~~~~~~~

en low turns off the gain stage's mirror and tail (an inverter and a pull-down
on the mirror's gate in stoic_cml), holds cmp_en and cal_on low and stops a
search, and keeps code and rcode, so the line stays terminated. The system
switches ibias off with it. A search cut short by en low is dropped without a
result. When en rises, an owed power-up search starts again from its first
trial with the comparator re-armed before any decision, and a dropped
background search is served as a held request. en is taken on the first
rising edge of cal_clk that sees it, so the system must change it within 10 ns
after a rising edge (the flow's input delay); a change near an edge could leave
the search's flip-flops disagreeing for one cycle.

The powerdown bench runs the whole input: the power-up search, then en low
and ibias off 5 ns after the edge at 280 ns, then both back 5 ns after the edge
at 400 ns. It prints the supply current from vdd, averaged from 330 to 400 ns
(idd_pd_ua), the time from en rising until the output common mode stays within
10% of its power-down excursion from its final value (wake_ns), and whether
the code after equals the code before. In CI's ``signoff run`` of 2026-12-24
the input drew 0.33 uA asleep at tt against 2.116 mA idle, and the common mode,
1.80 V asleep, was back within 10% of its excursion from 1.596 V 11.2 ns after
en rose. The five corners gave 0.25 to 1.53 uA asleep (most at ff_hot) and
10.6 to 11.9 ns to wake (longest at ss_hot), with the code kept at every
corner.

Gate drivers
~~~~~~~~~~~~

Each bit of the legs' code drives its bus (gb, active low) through a buffer
and a final stage of clkinv cells, whose rise and fall match, sized at about
0.12 pF of bus per unit of drive so that the five gates move together and a
carry such as 01111 to 10000 does not dwell on another code (the termination's
brief rise during a step is below the table). The buffer
keeps the logic's load at 7 fF or less (a buf_8 on bit 4). The replica's
buses are a sixteenth as large and take one clkinv a bit at about 0.06 pF a
unit, straight from rcode. The loads are the extracted buses' charge over a
0 to 1.8 V swing at tt, gates and wiring (an .ac and a ramp on each bus of the
extracted array in turn).

===  =========  ==================================  =========  ==========  =====
Bit  gb (pF)    Legs' driver                        Delay      rb (pF)     Delay
                                                    (ns)                   (ns)
===  =========  ==================================  =========  ==========  =====
4    7.71       buf_8, four clkinv_16               0.83/0.84  0.483       0.29/0.35
3    3.97       buf_4, two clkinv_16                0.89/0.86  0.248       0.36/0.30
2    2.10       buf_2, two clkinv_8                 0.88/0.87  0.132       0.36/0.31
1    1.17       buf_1, two clkinv_4                 0.90/0.95  0.074       0.34/0.33
0    0.68       buf_1, two clkinv_2                 0.96/0.94  0.043       0.22/0.22
===  =========  ==================================  =========  ==========  =====

rb4 to rb0 are driven by clkinv_8, clkinv_4, clkinv_2, clkinv_1 and clkinv_1.
The delays are from the code's edge to the bus crossing half the supply, for
the step from 01111 to 10000 and back, from the drivers bench at tt
(benches/blocks/drivers.sp, ``make blocks``; stoic_cal with the extracted
array, the codes stepped by sources with 50 ps edges). Of the gb buses' charge,
0.58 pF (bit 4) to 0.23 pF (bit 0) is wiring, so bit 0 is relatively the
heaviest and the slowest.

=========================================  =======  =======  =======  =======  =======
drivers bench, 2026-12-24                  tt       ss_hot   ss_cold  ff_cold  ff_hot
=========================================  =======  =======  =======  =======  =======
Legs' spread, to 10000 and back (ps)       118,     122,     328,     147,     250,
                                           145      254      196      65       113
Replica's spread, to 10000 and back (ps)   147,     230,     222,     124,     179,
                                           131      182      264      130      183
Slowest legs' delay (ns)                   1.01     1.48     1.64     0.81     1.00
Termination at 01111, 10000 (ohm)          101.4,   119.2,   111.9,   86.4,    92.5,
                                           99.5     117.0    109.8    84.8     90.8
Highest and lowest during the steps (ohm)  127.8,   140.4,   146.2,   111.7,   106.2,
                                           99.5     116.9    109.8    84.7     88.6
=========================================  =======  =======  =======  =======  =======

The corner table is from ``signoff sim signoff/stoic.toml drivers`` on
2026-12-24, with the kit's cells extracted from their own layouts. The
per-bit delays above were read on 2026-12-23 with the cells' schematics, and
the extracted cells moved the spreads at tt by at most 38 ps and the slowest
delay by 0.05 ns.

The termination rises for a few hundred picoseconds during each step even with
the gates aligned, because a pfet switch stops conducting early in its gate's
rise (below about 0.6 V) and starts late in its fall. It never falls below its
final value except at ff_hot (2.7% below), so a step briefly raises the pad's
swing rather than lowering it. The step bench shows the data through it.

T-coil
------

The coil follows the specification's rule exactly: with equal halves, R =
50 ohm and a damping factor of sqrt(2)/2, k = 1/3, L = 3 R^2 C_L / 8 and
C_B = C_L / 8, where C_L is the whole capacitance at the centre tap at 1.1 V.
That capacitance is the clamp pair (543.4 fF at tt, 515.7 fF at ff_cold, esd_cap
bench), the CML input with Miller (105.1 fF at tt, 113.1 fF at ff_cold, cml
bench), the coil's own substrate share at ct (half of the outline's) and an
estimated 40 fF of centre-tap wiring to the clamps and gain stage (CWCT in
stoic_tcoil). It comes to 802.5 fF at tt and spans about 773 to 830 fF over the
corners, whose centre lies within 1 fF of tt.

The coil is designed for a C_L of 783 fF, the value at ff_cold, not for tt. The
fast corners set the worst Sdd11, because there the termination array falls
furthest below 100 ohm above a few hundred megahertz (see Input impedance at
the band edge). A coil sized for the fast corners balances the dip of Re Zdd
near 1.15 GHz against its rise at 5 GHz. Sized for tt, the worst Sdd11 was
-14.55 dB (ff_cold, 5 GHz). Design values of 805, 790, 780, 770, 760, 750 and
720 fF gave -14.55, -15.02, -15.10, -15.06, -15.02, -14.98 and -14.85 dB at
ff_cold, each the worse of the 1.15 GHz dip and the 5 GHz rise (zdd bench, on
the redrawn clamps, 2026-12-24).

This gives L = 734.1 pH per half, M = 244.7 pH and C_B = 97.9 fF. The whole
coil, L1 + L2 + 2M, must then be R^2 C_L = 1.958 nH. The outline is an
octagonal spiral on metal 5 with a metal 4 underpass, 3 turns of 12 um track
at 2 um spacing, 189.8 um outer and 109.8 um inner diameter and 1490 um of
track, the sum of the three turns' octagon perimeters. The modified Wheeler
expression (Mohan et al., "Simple Accurate Expressions for Planar Spiral
Inductances", IEEE Journal of Solid-State Circuits, October 1999, section II),
L = K1 mu0 n^2 d_avg / (1 + K2 rho) with K1 = 2.25 and K2 = 3.55 for an
octagon, sets the outer diameter.

Magic's metal 5 coefficients (6.32 aF/um^2 to substrate and 38.85 aF/um of
edge) give 228.7 fF in all, split 57.2, 114.3 and 57.2 fF between the ends and
the centre tap. Of the 11.8 fF estimated between windings, the sidewall term,
155/(s + 0.5) aF/um, gives 62 aF/um at 2 um spacing along the turns that run
side by side, with a third of the coil's voltage across each pair of turns,
and the metal 4 underpass is allowed 5 fF. The MIM bridge capacitor is C_B less
11.8 fF, 86.0 fF, a cap_mim_m3_1 of 6.41 um square.

Each half's series resistance is split into a DC part and a skin part, which
together give Q = 8 at 5 GHz. The DC part is the kit's res_generic_m5 over half
the track, 12 um wide and 745 um long, 1.72 ohm at tt, with the kit's sheet
resistance corners and temperature coefficient. The skin part is 1.551 ohm in
parallel with 98.7 pH, whose corner lies at 2.5 GHz, so that at 5 GHz the half
reads 2.88 ohm in series with omega L. A flat 3.37 ohm, as in the earlier coil,
held the pads' termination at 113 to 114 ohm at 50 MHz, 6 to 9 ohm more than
the metal gives, and propped up the array's dip near 1 GHz by 1 to 2 dB at
ff_cold. The split model reads 104.8 to 110.4 ohm at the pads at 50 MHz. With a
skin corner at 5 GHz instead of 2.5 GHz, the 5 GHz figures were about 3 ohm
worse. The skin part does not follow corner or temperature.

Input impedance at the band edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The zdd bench (benches/blocks/zdd.sp) loads each pad with 50 fF for its
bond pad and drives the front end and the termination array at each
corner's trimmed code with a differential test current and, in a second
copy, with 50 ohm ports. It prints Re Zdd at the pads at 50 MHz, 1, 3 and
5 GHz, the worst Sdd11 with its frequency, and Zdd of the array alone at tp
and tn. On the earlier clamps and coil it reproduced the ac bench at ff_cold
(-14.24 dB and 148.2 ohm at 5 GHz).

Re Zdd at the pads rises at 5 GHz because of the termination array. Above a
few hundred megahertz its off branches conduct through their switches' drain
junctions, so its resistance falls from the trimmed 100 ohm towards the value
with every switch on (77.6 ohm at tt, 66.2 ohm at ff_cold). At code 0 the
array reads 138 ohm at DC but 70.8 - j20.2 ohm at 5 GHz, as at code 31. The
pads see this directly near 1 GHz, and the coil, which is built for a 50 ohm
far end, turns it into a high impedance near 5 GHz. Runs on copies of the zdd
bench's tt and ff_cold decks, each changing one element of the earlier front
end, gave these figures (Re Zdd at 5 GHz, then the worst Sdd11):

======================================  ===============  ===============
Change                                  tt               ff_cold
======================================  ===============  ===============
none                                    134.8, -16.57    148.2, -14.24
coil resistance zero                    143.8, -14.22    161.2, -12.27
coil resistance split into DC and skin  137.6, -16.01    153.8, -13.48
tp and tn wiring cancelled              125.6, -17.49    140.8, -14.76
legs as ideal resistors, no C           100.1, -21.61    98.8, -21.89
ideal legs, array's 5 GHz capacitance   111.3, -20.40    108.0, -20.50
bridge capacitor +23 fF                 145.1, -14.65    158.6, -12.83
bridge capacitor -23 fF                 125.0, -18.75    138.1, -15.78
CML input removed                       149.1, -14.09    166.4, -12.05
CML input doubled                       122.8, -19.73    133.0, -16.98
centre tap +92 fF                       122.9, -19.75    134.4, -16.65
centre tap -92 fF                       148.4, -14.15    163.6, -12.30
bond pad cancelled                      132.8, -16.08    146.0, -13.97
coil substrate all at ct                114.0, -22.25    125.9, -18.04
======================================  ===============  ===============

With ideal legs the pads read 100.1 and 98.8 ohm at 5 GHz. About three
quarters of the rise is the array's falling resistance and a quarter its
capacitance, of which the tp and tn wiring accounts for 7 to 9 ohm. Of the
coil's own elements, its series resistance damps the rise, and more
capacitance at the centre tap than designed, or a smaller bridge, lowers it.
The lever for Sdd11 is therefore the array's off branches above a few hundred
megahertz, and the coil can only trade the 1.15 GHz dip against the 5 GHz rise.

.. figure:: zdd.png

   Zdd at the pads at tt and at ff_cold, the corner of the worst Sdd11, with
   the resized coil. From the ac bench in CI's ``signoff run
   signoff/stoic.toml`` on 2026-12-24, extracted core and coil model.

On the resized coil the zdd bench gave Re Zdd at 5 GHz of 105.3 (ss_hot) to
130.8 ohm (ff_cold), against 124 to 148 ohm before, and the worst Sdd11 moved
from 5 GHz to the dip near 1.15 GHz at ff_cold (-15.11 dB, 70.2 ohm at 1 GHz).

Clamps
------

Each clamp pair is a gate-grounded nfet_01v8 to vss and a gate-tied pfet_01v8
to vdd, each 384 um wide at L = 0.18 um in 64 fingers of 6 um. The width takes
the 1.33 A peak of a 2 kV HBM zap at 4 mA/um (333 um), a width rule assumed for
silicided thin-oxide devices and not taken from the kit. The metal sets the
finger count and the extra 51 um, and L = 0.18 um gives more even snapback
across the fingers than 0.15 um. No ESD event is simulated.

Every conductor that the zap crosses is sized for 1.33 A at 0.1 A/um^2
(10 MA/cm^2) over the metal's cross-section or the cut area of contacts and
vias. The kit publishes no pulsed current-density rule, so this density is an
assumption of the design, well below the short-pulse failure densities of
aluminium lines, contacts and vias reported by Banerjee et al. ("High-Current
Failure Model for VLSI Interconnects under Short-Pulse Stress Conditions", IEEE
Electron Device Letters, September 1997, and "Characterization of Contact and
Via Failure under Short Duration High Pulsed Current Stress", IEEE
International Reliability Physics Symposium, 1997), from which no figure is
taken. The metal thicknesses are the kit's (local interconnect 0.10 um, metal 1
and 2 0.36 um, metal 3 and 4 0.845 um).

The 64 fingers share the current evenly, 41.6 mA to an inner strip. Each drain
strip (io) rises through via1 along its whole length to metal 2, and through
eleven via2 to a metal 3 band across the middle of its device. A metal 4
spine, 16 um wide, joins the two devices' bands through via3 and is the cell's
io terminal, where the coil's metal 5 tap lands outside this cell. The spine
stays clear of the outer buses and side straps. Each source strip runs in
metal 1 to both long sides of its ring under the rail buses, widened in steps
ahead of each contact whose current joins it, with metal 2 only on the last
1.9 um at each end. Side straps take the inner bus's half to the outer bus.
The ring has two more contact rows outside the generator's for the diode's
share of the zap, and is counted as if it alone carried the zap, although in
a negative zap on the nfet and a positive zap on the pfet the channel conducts
beside the drain diode. Both devices are drawn alike. The cut counts and
widths below were read from the GDS with the klayout module. Where metal 1
and 2 run together, the current splits by width.

===============================  =======  ========  ======  ================================
Section                          Current  Capacity  A/um^2  Conductor
                                 (mA)     (mA)
===============================  =======  ========  ======  ================================
Strip, diffusion contacts        41.6     49.1      0.085   17 licon
Strip, to metal 1                41.6     46.2      0.090   16 mcon
Drain strip, to metal 2          41.6     42.8      0.097   19 via1
Drain strip end, metal 2         6.6      9.4       0.070   metal 2, 0.26 um wide
Drain strip, to metal 3          41.6     44.0      0.095   11 via2
io band, metal 3                 333      373       0.089   4.41 um wide
io band to spine                 1330     1560      0.085   390 via3
io spine, metal 4                1330     1352      0.098   16 um wide
Source strip, metal 1            7.8      8.3       0.094   0.23 um wide, 3 mcon
Source strip, metal 1            10.4     10.8      0.096   0.30 um wide, 4 mcon
Source strip, metal 1            13.0     13.7      0.095   0.38 um wide, 5 mcon
Source strip, to metal 2         8.0      9.0       0.088   4 via1
Source strip end                 20.8     24.5      0.085   metal 1 0.42 um, metal 2 0.26 um
End source strip end             10.4     10.8      0.096   metal 1, 0.30 um wide
Inner rail bus under the spine   177      194       0.091   metal 1 and 2, 2.7 um wide
Inner rail bus                   333      423       0.079   metal 1 to 3, 2.7 um wide
Side strap                       333      342       0.097   metal 1 to 3, 2.19 um wide
Outer rail bus                   1330     1446      0.092   metal 1 to 4, 6 um wide
Ring, diffusion contacts         1330     2029      0.066   702 licon
Ring, to metal 1                 1330     1936      0.069   670 mcon
===============================  =======  ========  ======  ================================

The narrowest section is the io spine, at 0.098 A/um^2. Each device's ring is
contacted to metal 1 on all four sides and lies under the rail buses and side
straps, so every side reaches the rail through a via stack. The nfet, whose
n+ drain sits on the pad, is enclosed by a second ring of n tap in its own
n-well, tied to vdd through metal 1 to the pfet's inner vdd bus. It collects
the electrons that the drain injects in a negative zap before they reach the
pfet's n-well, 1.27 um beyond it. The layout picture shows the nfet below,
inside its second ring, and the pfet above.

``signoff run signoff/stoic_esd.toml`` puts 221.9 fF of wiring at io (113.9 fF
to vdd, 108.0 fF to vss), against 322.5 fF in the earlier drawing, and the
esd_cap bench reads the extracted pair at 543.4 fF at tt, 571.8 fF at ss_hot
and 515.7 fF at ff_cold (1.1 V, 1 GHz). Of the wiring, 134 fF lies inside the
kit's device cells, found by extracting each generated device alone: local
interconnect and metal 1 along every 6 um strip, 0.25 um from the next strip at
the 0.48 um pitch, which the 17 licon and 16 mcon of a strip need. The drains'
metal 2 adds 24.5 fF, the via2 landings, band and spine 17.4 fF, and the
sources' wider metal 1 and their metal 2 near the ends 40 fF. The aim of about
160 fF of wiring was not reached. Variants extracted one at a time gained
little or lost: source metal 2 at 0.36 um instead of wider metal 1 (+14 fF),
metal 3 strips under a metal 4 band (-0.4 fF), contacts at 90% cover
(-0.7 fF), a 12 um spine (-1.2 fF, too narrow for the current). Going below
the generators' 134 fF needs a larger finger pitch, which adds drain junction.

Termination
-----------

Each leg is eight slices in parallel, and the replica is a ninth slice, so it
is one leg scaled by 8 in impedance and reads 400 ohm when the legs are at
50 ohm. A slice has a fixed branch and five binary branches, each built from
res_high_po_0p69 units of 4.4 um (2.6 kohm at tt), so that every branch tracks
the others. The switches are pfet_01v8 at L = 0.15 um on the tap side of their
branches, with their gates driven low to turn on.

======  ==============================  ================================
Branch  Resistors                       Switch
======  ==============================  ================================
fixed   five 4.93 um units in parallel  none
bit 4   two units in parallel           640 um, 16 fingers
bit 3   one unit                        320 um, 8 fingers
bit 2   two units in series             160 um, 4 fingers
bit 1   four units in series            80 um, 2 fingers
bit 0   eight units in series           40 um, 2 fingers sharing a drain
======  ==============================  ================================

The fixed branch has no switch, because its conductance would otherwise fall
with the switches' at ss, -40 C and 1.98 V and close the trim range there. An
LSB is 1.65% (code 25) to 2.3% (code 7) of the termination. The search keeps a
bit while the replica reads above R_ext, so it ends on the last code at which
the replica is still above 400 ohm. A replica half an LSB weaker than a leg
slice, scaled by 8, makes that the code nearest 100 ohm.

The replica's switches carry the 1 mA calibration current and the legs' none,
so the replica also reads high by its switch error, most where their overdrive
is least. At ss, -40 C and 1.98 V the n-well is 0.88 V above the tap and a
switch is 9% of its branch (2% at tt). The replica's fixed branch is four
4.93 um units and one 5.0 um unit, which keeps the half-LSB offset less 0.8%,
the centre of the switch error over the corners and both supply ends. Its
nominal offset against a leg slice is thus about 0.2% (term_code's replica
error). The trimmed termination is centred on 100 ohm when the switch error is
centred on zero.

=========================  ====  ==============  =================  ================
Trim bench, CI 2026-12-24  Code  Trimmed (ohm)   Replica error (%)  Switch error (%)
=========================  ====  ==============  =================  ================
tt, 1.62 and 1.98 V        15    101.37, 101.46  0.16, 0.17         -0.82
ss_hot, 1.62 and 1.98 V    25    99.94, 100.02   0.13, 0.13         -0.69
ss_cold, 1.62 V            21    100.64          0.46               -0.42
ss_cold, 1.98 V            23    98.75           1.99               +1.14
ff_cold, 1.62 and 1.98 V   7     101.73, 101.82  0.20, 0.21         -0.97
ff_hot, 1.62 and 1.98 V    11    100.27, 100.29  0.16, 0.16         -0.91
=========================  ====  ==============  =================  ================

The switch error is the replica error less the half LSB at the code found. It
spans -0.97 to +1.14%, and the trimmed termination 98.75 to 101.82 ohm, each
result lying within half an LSB of 100 ohm less the switch error. With a 5.3 um
unit the switch error spanned -0.20 to +1.77% and the same corners trimmed to
98.75 to 100.29 ohm (trim bench at the two supply ends, ``signoff sim``
2026-12-23). Narrower switches load tp and tn less but widen the switch error
(design review, Design history).

The error budget of the trimmed termination against the specification's 6%:

===================================================================  =====
Source                                                               Share
===================================================================  =====
Quantisation, half an LSB                                            1.0%
Comparator offset with kickback, 3 sigma (6 mV of 400 mV)            1.5%
Replica against leg, 3 sigma, poly and switches                      1.0%
Replica switch carrying I_cal, centred (measured -0.97 to +1.14%)    1.0%
Trial settling (settle_mv at most 0.22 mV, 0.06%)                    0.3%
Clamp leakage, tap and leg wiring, vtap pin drop (0.1% for 0.5 ohm)  0.6%
Calibration currents' mismatch, the system's requirement             0.5%
Margin, shares added linearly                                        0.1%
Margin, the two 3-sigma shares in quadrature                         0.8%
===================================================================  =====

R_ext returns to the vtap pin at the package while the replica returns to the
on-chip tap, so the replica's 1 mA through the pin's resistance raises rep's
drop and lowers the trimmed termination. The benches return R_ext at the die
and hold vtap behind 0.5 ohm outside both returns, so they carry no such
offset. The search balances the replica's drop at one current against R_ext's
at the other, so the currents' ratio error goes into the termination one to
one.

The trim acts at DC. An off branch returns to AC ground through its switch's
drain junction, so above about 0.5 GHz every branch is in circuit and the
termination is near its code-31 value at every code. term_code gives the first
code at which the replica reads above 400 ohm and the differential termination
and capacitance in band. CI's ac bench reads the input's real part at 3 GHz as
89.0 to 96.4 ohm over the corners, and this termination, not the clamps, sets
the worst Sdd11. Its worst mode conversion Scd11 (common mode out, differential
in, 50 MHz to 5 GHz, no limit) is -65.3 to -66.7 dB, -65.9 dB at tt.

Layout
~~~~~~

The array is 19 columns of 29.6 um: a dummy column at each end, and the legs'
slices interleaved column by column (P N P N ...) around the replica in the
centre. Every column has the same resistor rows and the same switch row at the
tap end, with shared drains. The n leg's slices are mirrored, so each bus runs
beside its own pads and no bus crosses a slice. tp runs on metal 5 just outside
the top pads, and tn is its mirror image about the pad rows, both 8 um wide and
8.55 um apart. Each slice meets its bus through six via stacks on its line
pads, each with a metal 4 stub out to one via4 cut inside the bus. tp, tn, tap
and rep are fed at the replica column.

The legs' gate buses gb run in metal 2 along the switch row's far side, 504 um
each, fed at the centre (52.5 ohm to either end). The replica column's gate
lines continue past them in metal 1, with no via to them, to five metal 2
buses of its own (rb), 30.6 um long and centred on the replica column, 1.2 um
apart below gb0, so the two halves of the array stay alike. An rb bus is
6.4 ohm end to end, and a replica gate's metal 1 riser 32 to 34 ohm, by hand
from the kit's sheet resistances (metal 1 and 2 0.125 ohm/sq, via1 4.5 ohm a
cut).

The drain and tap risers come up from the switch row, so they pass under tn but
not under tp. Metal 2 dummies tied to vss mirror them above the ring, one over
each riser, and in the p slices the n slices' bit 3, bit 4 and tap risers,
which cross tn's pad row, are mirrored down through tp's pad row. The dummies
end on a vss line 10.65 um beyond tp, as far as the tap stacks lie from tn,
which runs down both ends of the array to the ring's strap.

The extracted array has 544 transistor fingers, 418 resistors and 1,916
capacitors. A bus's wiring is the sum of every extracted capacitor with the bus
at one end (``signoff run signoff/stoic_term.toml``). Its resistance comes from
the kit's sheet resistances (metal 5 0.0285 ohm/sq, metal 3 and 4 0.047,
metal 1 and 2 0.125, via1 4.5 ohm, via2 and via3 3.41, via4 0.38 a cut), summed
segment by segment from the centre feed to where each slice's eighth of the leg
current enters and averaged over the slices. A via stack on a 1.95 um pad has 6
via1, 10 via2, 10 via3 and one via4 cut, joined by about 1.9 um of 1.2 um
metal 4, 1.89 ohm in all. A p slice's 1.65 um fixed pad takes 5, 8 and 8 cuts,
2.18 ohm. At code 16 the fixed branch carries 69% of a slice's current through
its two stacks and bit 4 the rest through the stack on bar 16, and each path
adds its share squared times its resistance, 0.70 ohm to a p slice and 0.63 ohm
to an n slice, an eighth of that a leg.

============================================  =========  =========
Figure                                        tp         tn
============================================  =========  =========
Wiring to vss (fF)                            133.7      108.3
Wiring to tap (fF)                            2.1        12.2
Wiring to rep (fF)                            2.0        0.0
Wiring to the other bus (fF)                  0.6        0.6
Wiring to switch drains and chain nodes (fF)  25.5       45.7
Wiring in all (fF)                            163.9      166.8
Slices from the feed (um)                     51 to 245  21 to 216
Resistance along the bus (ohm)                0.20       0.14
Via stacks (ohm)                              0.09       0.08
Per leg (ohm)                                 0.29       0.22
============================================  =========  =========

The replica sees none of this, so the trimmed termination is about 0.5 ohm
(0.5%) above the extracted figures, the whole of the budget's 0.5% share for
leakage and wiring, since the clamps on ext and rep leak equally. The replica's
1 mA crosses 9.6 um of the tap bus (metal 2 to 5 stacked, 8 um wide,
11.8 mohm/sq), 14 uV on its 400 mV drop, and the rep plate adds about 0.1 mV.
The tap carries no differential current, and every column is wired alike.

Gain stage
----------

stoic_cml is a resistively loaded nfet pair with a mirrored 2 mA tail.

========  ================  ==============  ===================================
Device    Model             W/L (um)        Role
========  ================  ==============  ===================================
M1, M2    nfet_01v8         52/0.15, nf 8   input pair, 92 fF with Miller at 2 mA
RLP, RLN  res_high_po_1p41  four of 2.3 um  200 ohm loads, four 800 ohm units since
                                            one unit's end resistance is too large
MT        nfet_01v8         480/0.5, nf 40  2.0 mA tail, 20 times MB
MB        nfet_01v8         24/0.5, nf 2    100 uA reference
MRP, MRN  nfet_01v8         4/0.15          replicas of M1 and M2 that hold MB's drain
                                            at the tail's voltage
MK        nfet_01v8         0.42/2          keeper, bounds ibias with the inputs low
MEP, MEN  pfet_01v8,        0.84/0.15,      inverter making en's complement for MPD
          nfet_01v8         0.42/0.15
MPD       nfet_01v8         1/0.15          pulls the mirror's gate (ibias) to vss
                                            while en is low
========  ================  ==============  ===================================

MRP and MRN are gated by the inputs and are 4 um wide, which offsets their
lower drain voltage. MT is wide enough to stay 100 mV above saturation at
ss_cold, and MK carries nanoamperes in use. The layout places the pair as
A B B A groups (4, 8 and 4 fingers) with dummies, the load units interleaved
between the sides with a dummy at each end, MB between two halves of MT with
dummies, and output risers of equal length. The cml bench drives the extracted
stage through 25 ohm a side, the terminated line's source impedance, and loads
it with a copy of itself on its own supply. Gain is lowest at ff_hot, where the
load poly is low and the mobility is low.

MEP, MEN and MPD sit beside the mirror, each in its own ring. With en high MPD
is off and the stage is unchanged: the cml bench on the extracted stage gave
the same tail current, margin, gain and input capacitance at tt, ss_cold and
ff_hot as before they were added, and 0.1 uA more supply current at ff_hot,
their leakage. With en low and ibias off the stage drew 0.13 nA at tt and
17 nA at ff_hot (cml_pd_ua, the same bench's operating point). If ibias were
left on with en low, MPD would hold the mirror's gate near 0.09 V and sink the
100 uA, with the tail off.

Calibration comparator
----------------------

stoic_comp is a StrongARM latch with an nfet_01v8_lvt input pair, followed by
two inverters on each side and a NAND SR latch. The latch evaluates while clk
is high and precharges while it is low, and the SR latch holds the decision
through the precharge for the search to take at the next rising edge.

========  =========  =================================================
Port      Direction  Function
========  =========  =================================================
inp       input      ext, through the cell's own 200 ohm
inn       input      rep, through the cell's own 200 ohm
clk       input      high to evaluate, low to precharge (nor2b output)
q         output     1 when inp was above inn at the last evaluation
qb        output     complement of q
vdd, vss  supply     1.62 to 1.98 V, ground
========  =========  =================================================

While clk is low, M7 to M10 hold both outputs (outm, outp) and both drain nodes
(xm, xp) at vdd with the tail M0 off, so both first inverters output 0, both
second inverters 1, and the SR latch keeps its state. If inp is higher when clk
rises, outm falls, setb falls and q rises, and after the decision no path from
vdd to vss remains. Before they part, both outputs fall together to about 0.7 V
at ss_cold and 1.0 V at ff_hot, so the first inverter of each side has a low
threshold (strong nfet, weak pfet) and the second a high one, and the
common-mode dip never reaches the SR latch.

=====================  =============  ================  =======================
Devices                Model          W/L (um)          Role
=====================  =============  ================  =======================
M0                     nfet_01v8      8/0.15, nf 2      tail switch
M1, M2                 nfet_01v8_lvt  30/1, nf 4        input pair, 30 um^2 each
M3, M4                 nfet_01v8      4/0.5, nf 2       latch nfets
M5, M6                 pfet_01v8      8/0.3, nf 2       latch pfets
M7 to M10              pfet_01v8      1/0.15            output and drain precharge
M19, M23 and M20, M24  pfet, nfet     0.42, 1.5 / 0.15  first inverters, low threshold
M21, M25 and M22, M26  pfet, nfet     1.5, 0.42 / 0.15  second inverters, high threshold
M11 to M18             pfet, nfet     1/0.15            SR latch
C1 to C4               cap_mim_m3_1   22 x 22           0.98 pF each, two at each gate
C5                     cap_mim_m3_1   22 x 22           on inn, in place of a pin
C6                     cap_mim_m3_1   22 x 22           dummy of C5, both plates on vss
R1, R2                 res_high_po    5.73/2.25         about 200 ohm, input to gate
=====================  =============  ================  =======================

The pair kicks back about 45 fC into each input at every decision (15 mV of
common mode at tt). ext and rep therefore carry equal networks, so that the
kick is a common-mode step: a clamp pair, about 1 pF (the pin on ext, C5 on
rep), then a res_high_po_5p73 of 2.25 um (about 200 ohm) into about 2 pF of MIM
at the gate. Both networks sit inside stoic_comp, so they are drawn together
and alike, and only the clamp pairs on ext and rep stay in stoic_cal. C6 on the
inp side is not connected to ext, because the pin already gives ext its 1 pF,
and keeps the layout's two halves alike.

The layout is mirror-symmetric about a vertical axis. The input pair is one
nfet_01v8_lvt of ten fingers, a dummy at each end and A A B B B B A A between,
so that both devices share one centroid. The latch, the inverters, the SR
latch, the series resistors and the two columns of MIM are mirrored about the
axis, and clk runs down it in metal 3. The crossed outputs change rows at the
axis, and xm and xp run on either side of the tail line with risers of equal
length, so that the two halves carry the same wiring. The cell is 5848 um^2,
mostly the two MIM columns. signoff puts 345.2 fF of wiring in it, about
100 fF on each gate net from the MIMs' edges and 47 fF on inn from C5's top
plate. A first drawing read -1 mV of offset at tt, because outm had more
neighbours than outp and xm ran beside a gate line while xp ran beside the
tail. The clock crosses the pair's two centre fingers, both B, so clk couples
0.45 fF to the rep side's gate and 0.10 fF to the ext side's, which moved the
offset by less than the bench's 0.25 mV step.

The kit models mismatch as a threshold shift only (``delvto`` in the ``_mm``
sections, with A_VT of 5.456 mV um for nfet_01v8_lvt, 3.356 mV um for nfet_01v8
and 5.856 mV um for pfet_01v8). Pelgrom's rule gives 1.41 mV for the pair and
0.30 mV for the nfet latch, 1.44 mV of offset sigma in all. Thirty fixed-seed
mismatch samples of the drawn comparator at tt (``make mismatch-worst`` on
2026-12-24, extracted) give offsets from -2.5 to +3.5 mV with a sigma of 1.48
mV, 4.60 mV for the mean plus 3 sigma against a budget of 6 mV, and decision
times from 1.59 to 1.65 ns. Without mismatch the offset reads -0.25 mV at tt,
ss_hot and ff_cold, and the decision takes 1.62, 2.24 and 1.19 ns, against 1.14
ns at tt for the schematic with estimated wire loads, because the output and
drain nodes carry about 12 fF of drawn wiring instead of 1 to 2 fF.

The comp_offset bench loads ext and rep with a clamp pair each and ext with a
1 pF pin estimate, clocks the comparator through sky130_fd_sc_hd__nor2b_1 and ramps the tap
difference from -10 mV to +10 mV over 80 decisions. Without mismatch the offset
is read at 0.25 mV resolution, with exactly one change of decision over the
ramp in every run. Decision time runs from clk at half of vdd to the falling
output within 10% of vss, at 1 mV of overdrive either side of the offset. Each
time measure starts from -1, so a failed one cannot keep the previous cycle's
value, and a ramp with no change of decision or a measure with no crossing
stops the bench with exit status 1, which signoff reports as a failure.

Corners, crossings and mismatch
-------------------------------

The block benches give these figures at the five corners (``make blocks``).
The esd_cap and comp_offset rows are from ``signoff sim`` on 2026-12-24, on
the redrawn clamps and the drawn comparator. The other rows are from the
run of 2026-12-23: the term_code rows after the replica's fifth unit became
5.0 um and again after the replica got its own gate bus, and the cml rows at
tt, ss_cold and ff_hot again after the power-down devices were added
(``signoff sim signoff/stoic_cml.toml cml``), with the same figures to the
rounding shown. Those blocks have not changed since.

=================================  ======  ======  =======  =======  ======
Figure                             tt      ss_hot  ss_cold  ff_cold  ff_hot
=================================  ======  ======  =======  =======  ======
esd_cap: clamp pair (fF)           543.4   571.8   564.7    515.7    520.1
cml: tail (mA)                     2.016   2.005   2.003    2.021    2.029
cml: above saturation (mV)         167.6   108.3   115.8    227.6    223.6
cml: gain (dB)                     6.18    6.51    7.87     7.87     4.45
cml: pole (GHz)                    5.36    4.39    4.56     6.21     6.33
cml: input with Miller (fF)        105.1   103.5   110.8    113.1    99.4
cml: supply (mA)                   2.116   2.105   2.103    2.121    2.129
term_code: code for 100 ohm        15      25      21       7        11
term_code: DC at that code (ohm)   101.41  99.94   100.61   101.82   100.28
term_code: code 0 at 5 GHz (ohm)   70.8    81.0    76.0     61.4     65.7
term_code: code 31 at 5 GHz (ohm)  72.0    82.2    77.1     62.6     66.8
term_code: C at code 0 (fF)        118.5   116.5   118.5    122.5    119.3
term_code: replica error           0.17%   0.14%   0.46%    0.21%    0.18%
comp_offset: offset (mV)           -0.25   -0.25   0        -0.25    -0.25
comp_offset: decision (ns)         1.62    2.24    2.56     1.19     1.22
=================================  ======  ======  =======  =======  ======

``make crossings`` runs each block's bench and the trim, ac, receiver, track
and powerdown benches at the crossings of benches/crossings.toml:
ss_lowpass_cold (ss, low passives, -40 C, 1.62 V), ff_highpass_hot (ff, high
passives, 125 C, 1.98 V) and ff_lowpass_hot_low (ff, low passives, 125 C,
1.62 V). The figures below are from ``signoff sim benches/crossings.toml``
on 2026-12-24, each bench's three crossings at once, on the redrawn clamps,
the drawn comparator and the resized coil (the trim bench after its window
moved to the comparator clock's 10% rise). The receiver's drive at a
crossing is the one of the corner with the same supply and temperature, so
the pads' settled amplitude there lies outside the 2% that the corners hold.
Every row of the specification is met. The low-passive, cold crossing is the
closest for Sdd11 and bandwidth, and its -14.47 dB lies above the -15 dB of
the stretch row, which signoff judges at the five corners only. Gain is
lowest at the fast, hot, 1.62 V crossing.

================================  ===============  ===============  ==================
Figure                            ss_lowpass_cold  ff_highpass_hot  ff_lowpass_hot_low
================================  ===============  ===============  ==================
Clamp pair (fF)                   564.7            520.1            533.5
Tail (mA), above saturation (mV)  2.004, 117.5     2.028, 220.5     2.019, 203.4
Stage gain (dB), pole (GHz)       5.69, 6.22       6.50, 4.73       3.83, 6.41
Offset (mV), decision (ns)        -0.25, 2.56      -0.25, 1.22      -0.25, 1.59
term_code: code, replica error    6, 0.42%         26, 0.14%        11, 0.18%
Trimmed at 1.62 V (ohm), code     101.52, 6        101.30, 26       100.27, 11
Trimmed at 1.98 V (ohm), code     100.05, 7        101.32, 26       100.29, 11
Trials' settling, worst (mV)      0.09             0.29             0.09
Sdd11 (dB)                        -14.47           -24.12           -17.78
Gain (dB), bandwidth (GHz)        5.52, 3.39       6.07, 3.86       3.54, 3.78
Re Zdd at 50 MHz, 5 GHz (ohm)     104.1, 129.8     111.9, 108.0     106.4, 122.9
Mode conversion Scd11 (dB)        -67.9            -66.4            -68.2
Eye at 6 Gb/s, centre (mV)        235.1, 217.1     361.8, 327.2     211.8, 195.9
Bit errors, supply current (mA)   0, 2.131         0, 2.129         0, 2.133
Pad settled, swing (mVppd)        193.2, 254.8     208.5, 229.6     192.6, 240.2
Track: codes, final (ohm)         5, 6, 101.51     25, 26, 101.32   10, 11, 100.27
Track: largest step (%)           2.22             1.60             2.09
Power-down (uA), wake (ns)        0.29, 10.91      1.61, 11.63      1.08, 11.63
================================  ===============  ===============  ==================

``make mismatch-worst`` runs 30 fixed-seed mismatch samples of the trim bench
at ss_cold and 1.98 V, where the replica's switches have least overdrive, and
30 of the comparator at tt. Its run on 2026-12-24 gave a trimmed termination
of 97.07 to 100.54 ohm (mean 98.97, sigma 0.83 ohm) at codes 22 to 24, a
replica error of 0.66 to 3.28% and settle_mv of 0.20 to 0.26 mV. In CI's run
of the same day, 30 samples at tt span 97.47 to 103.51 ohm at codes 14 to 17,
against 99.32 to 101.65 ohm on 2026-12-23. The draws differ since every cell
but the coil was extracted, because each device takes its own draw in netlist
order. The two extreme samples are the replica against its leg slices
(replica errors of -1.46% at code 14 and +1.62% at code 17), more than the
budget's 1.0% at 3 sigma in 2 of 30 samples, and each still lies within
94 to 106 ohm.

Run time
~~~~~~~~

The receiver benches give the transient a maximum step of 50 ps, with the data
drive's PWL corners as breakpoints, so the step closes in around each data
edge. They are allowed 20 minutes a run and print the analysis time and
accepted time points at the end of their logs. In CI's run on 2026-12-24 on 8
cores (``nproc``) each extracted receiver run took 238 to 296 s of ngspice
beside the other benches, with 9,171 to 9,329 accepted time points, and the
step bench's run 239 s. A run peaks at about 0.9 GB, which ngspice counts as
library pages. Two flow bench runs in ``signoff
sim``, limited to two threads beside other jobs, took 130 s and 136 s of wall
time, and one within CI on 2026-12-23 took 69 s. The model bench takes about 40
s of one core a corner, about 2.2 minutes in ``signoff sim`` with its
extraction, on 8 cores shared with other runs. CI's wall time is in the README.

Where no data flows the benches let the step grow further. The trim bench and
the ac bench's power-up search allow 250 ps: at tt the trim bench then took 55 s
of ngspice instead of 132 s, with the same code and termination and settle_mv
within 0.1 uV. The track bench allows 1 ns (about 80 s of ngspice at tt, with
the same codes and termination as at 100 ps), and the powerdown bench 1 ns
(64 s at tt, with the power-down current within 0.2% and the wake within
0.03 ns of a 200 ps run). The step bench allows 250 ps through its searches
and takes about 5 minutes in ``signoff sim`` at tt, its eye 0.25 mV from a
run at 50 ps.

Trim logic flow
---------------

stoic_sar is placed and routed by the stock OpenROAD-flow-scripts Makefile for
sky130hd through ``flow/run.sh``, ``flow/config.mk`` and
``flow/stoic_sar.sdc``. ``make flow`` and the flow bench (``signoff sim
signoff/stoic.toml flow``) run it and print the worst setup and hold slack, the
router's final violation count and the worst arrival at an output port after
the clock edge (output_delay_ns). The only additions to the stock flow are the
port buffer and a hook writing the worst slack at each corner to
``6_corner_slack.rpt`` and the worst output path at each corner to
``6_output_arrival.rpt``.

The flow times two library corners in one session (CORNERS = slow fast), and
repairs hold with a margin of 0.1 ns (HOLD_SLACK_MARGIN). The slow corner is
ss_n40C_1v60, because at 1.60 V the cold library is the slower one for these
cells. Timed with ss_100C_1v60 in a separate OpenSTA session, the routed design
has 0.93 ns of setup slack against 0.67 ns with ss_n40C_1v60. The fast corner
is ff_n40C_1v95, the kit's fastest library.

============  =================================================================
Constraint    Value
============  =================================================================
Clock         cal_clk on clk, 20 ns (50 MHz)
Derate        0.95 early, 1.05 late, cells and nets
Input delay   cmp, 10.5 to 12.5 ns, for decisions 0.9 to 1.9 ns after the falling edge
Input delay   en, 0 to 10 ns, since the logic takes it on the next rising edge
rst_n         false path, since the first edge after release changes only cmp_en
track         false path, since it passes two flip-flops before its edge is taken
Output delay  every output 0 to 17 ns, so due 3 ns after the rising edge
Output slew   at most 0.3 ns, since the benches give the gate drivers 50 ps edges
Output load   20 fF, code[4]'s buf_8 pre-driver (7 fF) and its wiring
Input driver  sky130_fd_sc_hd__buf_2
Port buffers  sky130_fd_sc_hd__buf_4
Die and core  70 um by 70 um, core 60 um by 60 um
============  =================================================================

The results come from the flow bench (``signoff sim signoff/stoic.toml flow``
on 2026-12-23), timed on the routed layout with the parasitics of the flow's
own OpenRCX run, one set for both corners rather than a maximum and a minimum
RC corner.

=======================================  ========  ========
Figure                                   Slow      Fast
=======================================  ========  ========
Worst setup slack                        0.378 ns  2.246 ns
Worst hold slack                         0.699 ns  0.207 ns
Worst output arrival after the edge      2.622 ns  0.754 ns
Detailed routing violations              0
Slew, capacitance and fanout violations  0
Placed cell area (um^2)                  2,268
=======================================  ========  ========

The logic holds 30 flip-flops: the two codes, the bit under trial, the
request synchroniser and the hysteresis's count and directions. The binding
setup path is code[4] to its port at the slow corner, where the set flip-flop
that resets it to 1 takes 1.51 ns from clock to Q behind 0.72 ns of clock tree.
The legs' next state after the last decision is prepared for both answers,
because cmp arrives 12.5 ns into the cycle.

In the trim, track, powerdown, step, ac and receiver benches stoic_sar runs
as Verilator-compiled logic through ngspice's d_cosim, with adc_bridge and
dac_bridge models at 0.6 and 1.0 V input thresholds and 50 ps output edges.
The d_cosim model delays the search's outputs by 3 ns, the logic's output
budget, at every corner, and the flow_output_delay row fails if the routed
logic becomes slower than that.

Model
-----

The Verilog-A model describes the input from the pads to the gain stage's
output in three modules, which OpenVAF compiles into build/model (``make
model``, part of ``make all``). A deck loads them with ``pre_osdi`` in its
control block, so it needs no start-up file of its own.

==========  =========================  ========================================
Module      Ports                      Content
==========  =========================  ========================================
stoic_leg   t tap vdd vss              one termination leg at a code set by parameter
stoic_coil  a ct b vss                 the T-coil with its bridge and substrate
                                       capacitance, and the clamp pair on ct
stoic_gain  inp inn outp outn vdd vss  the CML stage as loaded by its copy
==========  =========================  ========================================

Each branch i of a leg is its poly conductance g_i in series with a drain node,
which carries the switch's junction capacitance cj_i to the n-well and, while
bit b_i of the code is set, the switch conductance g_i / s_i to the tap. At DC
the leg is G = G0 + sum over i of b_i g_i / (1 + s_i), where G0 is the fixed
branch, which has no switch. An off branch is g_i in series with cj_i, whose
time constant tau = cj_i / g_i is 0.33 to 0.53 ns, so it is back in circuit
above 0.3 to 0.5 GHz. c_end is the capacitance at t.

The coil's halves run from a to ct and from ct to b. Each is an inductance l
with r in series, and the two are coupled by k l. c_bridge joins a and b, c_a,
c_ct and c_b go from each node to vss, and c_clamp on ct is the clamp pair at
1.1 V. The gain stage steers i_tail between two loads r_out from vdd with
gm = gain / r_out and puts c_out = 1 / (2 pi pole r_out) on each output, so
that its differential gain is gain / (1 + j f / pole). Each input carries c_in
to vss, which includes the Miller part.

OpenVAF takes the coupled halves as voltage contributions on two named branches
with current probes, ``V(half1) <+ l * ddt(I(half1)) + k * l * ddt(I(half2))``,
which ngspice 45 solves as it solves its own inductors. In tests/test_model.py
the module agrees with ngspice's L and K elements within 1e-6 in .ac and in a
transient with a 30 ps step. Every module is continuous-time and uses none of
cross, timer, transition, idtmod and absdelay.

The model bench (benches/model.py) makes block runs at its corner on the
netlists that signoff supplies, and stoic/fit.py fits the parameters into
.model cards (model.inc in its run folder). DC at every code gives G0 and each
g_i / (1 + s_i) by linear least squares, and .ac to 20 GHz at codes 0, 31 and
the code nearest 100 ohm gives one s, one tau and c_end, since the poly, the
switch and its junction all scale with the bit's weight. The coil, driven
through 50 ohm at each node in turn, gives its capacitances from the nodal
admittance's row sums and then l, k, r and c_bridge. c_clamp is fitted behind
50 ohm at 1.1 V, and the gain stage, loaded by its copy and driven through
25 ohm, gives gain, pole, r_out, c_in and i_tail. The bench then runs the
model's pad-to-output .ac and the transistors' (stoic_rx_core as the ac bench
runs it) at the code nearest 100 ohm and prints ``bw_err_pct`` = 100 (model /
transistors - 1). A missing file, a failed fit or an ngspice error stops it.

Results
~~~~~~~

The table comes from the model bench in ``make model-params`` on 2026-12-24,
after the coil was given its split resistance, against transistors whose every
cell but the coil is an extracted layout. The model bench in CI's run gives the
same figures.

================================  ======  ======  =======  =======  ======
Parameter or figure               tt      ss_hot  ss_cold  ff_cold  ff_hot
================================  ======  ======  =======  =======  ======
G0 (mS)                           14.05   11.92   12.87    16.57    15.36
g_0, bit 0, binary above it (mS)  0.3986  0.3413  0.3681   0.4658   0.4329
s (%)                             5.19    5.48    9.55     5.79     3.82
tau (ns)                          0.421   0.529   0.482    0.336    0.364
c_end (fF)                        201.6   205.9   206.7    197.3    196.9
leg, worst .ac error (%)          2.2     2.4     2.5      2.0      2.1
r, coil DC (ohm)                  1.720   2.713   1.548    1.034    1.812
c_bridge (fF)                     97.9    110.6   110.6    86.2     86.2
gain (V/V)                        2.036   2.115   2.475    2.475    1.670
pole (GHz)                        5.36    4.39    4.56     6.20     6.33
r_out (ohm)                       181.3   218.5   200.6    153.8    164.2
c_in (fF)                         98.7    95.5    101.9    106.5    94.9
bandwidth, model (GHz)            3.703   3.729   3.587    3.456    3.776
bandwidth, transistors (GHz)      3.670   3.693   3.560    3.432    3.741
bw_err_pct (limit -10 to +10)     0.89    0.96    0.76     0.69     0.94
Sdd11, model (dB)                 -19.9   -23.4   -21.8    -15.1    -17.5
Sdd11, transistors (dB)           -19.4   -23.2   -20.9    -15.2    -17.3
================================  ======  ======  =======  =======  ======

The model bench runs at the code nearest 100 ohm from its own sweep of a leg,
one above the search's at tt and ff_cold (16 and 8 against 15 and 7), because
the search follows the replica's switch error. The fitted c_clamp and i_tail
equal the esd_cap and cml figures, at every corner to the rounding shown. The
coil's fit returns its schematic values at every corner (l = 734.1 pH,
k = 0.3333, r_skin = 1.551 ohm, l_skin = 98.7 pH, c_a = c_b = 57.2 fF,
c_ct = 154.3 fF with the wire load) with no residual, while r follows the
metal 5 corner and temperature and c_bridge the MIM corner. With the coil's
flat resistance in the model and the split one in the schematic, the fit's
worst error was 12.6% and the model's Sdd11 2.5 dB worse than the transistors'
at tt, so the model has the split too. The gain from pad to output agrees
within 0.001 dB. c_in is the best single value over the band, and the Miller
part makes the input's own capacitance vary by 5 to 9% across it. The planted
bridge-MIM fault moves the model's bandwidth with the transistors', so it has
no entry on model_bw, while its entries on sdd11 and bandwidth remain (design
review, Design history).

Records from the model
~~~~~~~~~~~~~~~~~~~~~~

These records are too long for CI. ``make model-params`` runs the model bench
at the five corners, and ``make records`` (``record-codes``, ``record-drift``,
``record-rext``, ``record-sdd11``) runs the model alone on each corner's .model
cards into build/records, failing after the table when a result misses its
limit. The trim is modelled as the code nearest the target, which the replica's
half-LSB offset makes the search find, without the replica's own errors,
mismatch or the comparator's offset. The figures below are from ``make
model-params`` and ``make records`` on 2026-12-24, with the redrawn clamps,
the resized coil with its split resistance and the drawn comparator (model_bw
0.69 to 0.96% in that model bench run).

A code trimmed at one end of the temperature range and held at the other leaves
the 94 to 106 ohm limit in three of the four cases, because res_high_po rises
with temperature. The specification's row is taken at the temperature of the
search, where it is met. With tracking the legs end on the code that a search
finds at the temperature where they run, which the record takes as the code
nearest 100 ohm there, and every case returns to within 0.6 ohm of 100 ohm.
The record fails only when a tracked case leaves the limit.

==========  =======  ==========================  ==========================
Trimmed at  Run at   Held: code, ohm             Tracked: code, ohm
==========  =======  ==========================  ==========================
ss_cold     ss_hot   21, 106.85 (outside)        25, 99.94
ss_hot      ss_cold  25, 94.27                   21, 100.62
ff_cold     ff_hot   8, 107.00 (outside)         11, 100.29
ff_hot      ff_cold  11, 93.45 (outside)         8, 99.59
==========  =======  ==========================  ==========================

Every code at every corner brackets 100 ohm (code 0 at 120.7 to 167.7 ohm,
code 31 at 66.2 to 91.1 ohm), a 1% error of R_ext moves the termination by
-1.8 to +1.8%, within the limit at every corner, and Sdd11 at tt is at most
-14.2 dB at every code (worst at code 0).

Design failures
---------------

- Bench start-up file. The ac bench's own .spiceinit dropped the kit's
  compatibility mode, so the 1:20 mirror gave 2.35 mA and the gain read 0.6 dB
  high. No bench writes one now, and every ac log names the mode ("hs a").
- Coil outline too small. The first outline (2.5 turns, 130 um) gave under 1 nH
  against the model's 1.2 nH and about half a real coil's substrate load, with
  the centre-tap wiring in no netlist. The coil is now sized from the extracted
  C_L.
- Clamp wiring beyond its estimate. The first drawn pair was 438 fF at tt
  against 308 fF on the schematic, with 128 fF between the generator's
  diffusion strips. The coil was resized for it.
- CML tail out of saturation. The reference diode's drain was not at the tail's
  voltage, so the tail sat 27 mV above saturation at ss_cold and gave 1.73 to
  1.79 mA. Replicas of the input devices now hold it there.
- Switch near threshold at ss, -40 C, 1.98 V. With 20 um per LSB the search
  trimmed to 91.0 ohm there, because the replica's switches, carrying the
  calibration current, left triode and the legs' did not. They were doubled to
  40 um per LSB.
- Buses across the slices. tp and tn first crossed the slices and coupled to
  every bar. The n slices are now mirrored, so each bus runs beside its own
  pads, more than 8 um (the extractor's coupling halo) from the other.
- tp and tn loaded unequally. tn first ran below the ring across every column's
  drain and tap risers, which converts common mode to differential and back. tn
  now mirrors tp through the same via stacks, with vss dummies under tp.
- Legs shorted in the schematic. Both legs were placed at the same coordinates,
  so xschem joined their labels and tn floated. The legs are now drawn apart.
- Comparator favoured its last decision. With the SR latch driven straight from
  outm and outp, the NAND holding q at 0 loaded its side more, and the trip
  point was +2.5 mV rising and -3.5 mV falling. Inverters now give equal loads.
- Comparator output glitch. With inverter thresholds near 0.9 V, the outputs'
  common-mode dip at 2 mV overdrive tripped both sides at once. The inverters
  were skewed to a low and then a high threshold.
- Slow comparator. A 12/2 um pair took 3.0 ns to decide at ss_cold, and the
  same area at L = 1 um 1.9 ns. A 24 um^2 pair gave 2.1 mV sigma over twelve
  seeds, so the pair was enlarged to 30 um^2.
- Comparator bench stalls. With both input networks the transient stalled on
  the kick at the default tolerance. The bench sets ``.option reltol=1e-4``.
- Sample on a breakpoint. linearize misread a sample on a clock breakpoint,
  giving offsets off the ramp grid, so the bench averages either side.
- Gate drivers too weak for a step under data. One inv_16 on bit 4's bus
  left the five gates 0.9 and 3.7 ns apart, and the termination passed 82 and
  132 ohm on the carry. Drivers scaled to the buses within the logic's load
  (one clkinv and one inv a bit) still spread by 0.9 ns; inverters alone led
  turn-on and dipped to 72 ohm at ff_hot. A buffer and a clkinv stage a bit,
  at about 0.12 pF of bus per unit of drive, align the gates within 0.1 ns at
  tt.
- Trim logic too large for its die. With tracking the logic grew from 12 to
  30 flip-flops and placement stopped at 139% utilisation, so the die grew to
  70 um by 70 um.
- Setup through cmp. The hysteresis sat behind cmp, which arrives 12.5 ns into
  the cycle, and code[4] missed setup by 0.245 ns. The legs' next state is now
  prepared for both answers of the last decision, and cmp selects one.
- Output slew with the drivers on the logic. With about 80 fF of final stage on
  each output, buf_4 port buffers gave 0.48 ns of slew at the slow corner
  against 0.3 ns. The buffer ahead of each final stage brings the load to
  20 fF.
- Metal 1 area in the power-down devices. The unused gate contacts of MEP, MEN
  and MPD broke the metal 1 minimum area nine times. Their metal is now
  0.29 um square.
- Track bench too slow. At a 100 ps largest step the first 1.8 us bench took 7
  minutes of ngspice. A 1 ns step gave the same codes and termination to the
  printed digits in 3 minutes, and with two requests, enough for one step, the
  bench stops at 0.9 us.
- PWL past its last point. ngspice's pwl() in a B source extrapolates the last
  segment's slope, so R_ext fell to 320 ohm. Its table ends on a flat point.
- ngspice control language. In a ``let`` line ``>`` is output redirection, so
  comparisons use ``gt``. A failed ``meas`` keeps its last value, which the
  comparator bench took as a decision delay. Measures now start from -1, and
  the bench quits with status 1 on a missing decision.
- Trials unsettled at the routed logic's delay. With outputs 2.34 ns late and
  one cycle a trial, the bit-4 bus was still turning off at the decision at
  ff_hot and 1.62 V, 37 mV short, and the search ended at 109.4 ohm. Each later
  trial is now held for two cycles (design review, H1).
- Replica switch error not centred. A 5.3 um fifth unit left the switch error
  at -0.20 to +1.77%, and the trim sat low. The unit is now 5.0 um.
- Pad drive above the eye's condition. 400 mVppd open circuit settled at
  206.6 mVppd at the pads (tt). The drive is now 384 mVppd (390 at 8 Gb/s).
- Receiver step held at 5 ps. ``tran 5p`` with no maximum step held 5 ps
  through the trim, and extracted receiver runs set CI's time. The step now
  grows to 50 ps.
- Receiver measures lost. ``.meas`` with ``par()`` read vectors that a ``save``
  list dropped, and ngspice failed at the end. The benches measure in their
  control block.
- Kit cells missing from the ac bench. A command bench receives only the cells
  it lists, so the gate drivers and nor2b cell were unknown to the ac bench,
  which lists them now.
- Output budget missed at the slow corner. Outputs due 2 ns after the edge, a
  budget with no measurement behind it, left the routed logic -0.32 ns of setup
  slack at ss_n40C_1v60, where code[4]'s set flip-flop (dfstp_1) takes 1.44 ns
  from clock to Q behind 0.56 ns of clock tree, and larger dfstp cells are
  hardly faster. The budget is now 3 ns, because the trim bench found the same
  code at ss_cold with the outputs 3 ns late.
- Delay cells as port buffers. buffer_ports placed clkdlybuf4s15_1 cells, and
  the resizer put a dlymetal6s4s_1 on code[4], whose 0.8 ns edges into 40 fF
  left all seven outputs over the 0.3 ns slew limit. The flow now names buf_4
  (BUFFER_PORTS_ARGS), with 0.25 ns edges.
- Termination swept at code 0 alone. After an .ac, vdd in a control-block
  expression is the node's AC voltage, zero, so the model bench's first cut
  drove every code bit low (switch share 13.5%, worst admittance error 72%).
  The variable is now supply, and the worst error is below 3% at every corner.
- Sweep files not written. ngspice read ``term_ac$code.txt`` as the variable
  ``code.txt`` and wrdata wrote nothing, so the name is now
  ``term_ac{$code}.txt``.
- Clamp straps sized below the zap. Each diffusion strip first reached its bus
  on one 0.23 um metal 1 strap, about 74 mA at the 1.33 A peak, nine times the
  0.1 A/um^2 that sized the buses. The pair was redrawn and the coil resized.
- Guard rings contacted on one side. The generator contacts a ring only on the
  sides named in its parameters, and only the bus side was. Every side is named
  now.
- Clamp bound set from its measurement. The esd_cap row sat 1.3% above the
  measured ss_hot value, guarded no budget and tripped once the clamps were
  redrawn. It now follows from the coil's design C_L plus 5% of C_L.
- Source metal sized for an even build-up. The redrawn clamps' first source
  strip assumed its current grew evenly along it, which left 15.6 mA in 0.42 um
  of metal 1 ahead of the first via1 (0.103 A/um^2). The metal now widens ahead
  of each contact whose current joins it, and metal 2 starts 1.8 um from the
  strip's end with four via1 rather than three.
- Clamp wiring aim missed. The redrawn pair's wiring at io is 221.9 fF against
  an aim of about 160 fF, because the kit's generated devices alone carry
  134 fF of local interconnect and metal 1 along their 0.48 um pitch. The coil
  was resized for the pair as drawn.
- Comparator offset from the layout. The first drawn comparator read -1 mV
  without mismatch, because one output had more neighbours than the other and
  one drain node ran beside a gate line. The outputs now change rows at the
  axis and both drain nodes run beside the tail line.
- Coil sized for tt. Designed for the C_L at tt, the resized coil left the
  worst Sdd11 at -14.55 dB (ff_cold, 5 GHz). It is designed for the fast
  corners' C_L, which balances the array's dip near 1.15 GHz against the rise
  at 5 GHz (-15.11 dB).
- Shared bias in the zdd bench. Two copies of the front end on one 100 uA bias
  pin halved each CML tail, and the bench read 150.2 ohm against the ac
  bench's 148.2 ohm at 5 GHz. Each copy now has its own bias source.
- Comparison in a control block. In a nutmeg ``let``, ``>`` redirects output,
  so ``v(celsius) > 50`` wrote a file named 50. Control blocks use ``gt``,
  ``lt`` and ``ne``.
- Drive set at tt alone. With the coil's metal 5 resistance the pads settled
  at 190.5 to 199.4 mVppd over the corners from one drive, outside the 2% of
  the specification's drive. Each corner's drive is now scaled in the receiver
  bench, and the pad_settled row holds 196 to 204 mVppd.
- Decision instant inside the comparator's kick. Taken at the comparator
  clock's half-supply crossing, the trim bench's settle_mv read up to
  0.99 mV at ss_cold and 1.62 V with the drawn comparator, because by then
  its tail conducted and the decision's own kick, which depends on the
  result, was in the input. The window now opens at 10% of the clock's rise
  (0.15 mV there) and closes at 90% of its fall.
