STOIC datasheet
===============

STOIC is the differential input of a 6 Gb/s camera-link receiver on SKY130
(sky130A). It presents a 100 ohm ESD-protected termination to an AC-coupled
line and amplifies the data by about 6 dB in a CML stage. Each pad reaches
the receiver through a bridged T-coil with equal halves, which hides the
clamps' capacitance behind the termination up to 5 GHz. The termination is
res_high_po with a 5-bit trim, and it is set at power-up by a
successive-approximation search that compares a replica slice of the array
with an external 400 ohm resistor.

Block diagram
-------------

::

    padp --+-- L1 --+-- L2 --+-- tp --[ leg p ]--+
           |        ctp      |                   +-- vtap (1.1 V)
           +------- CB ------+                   |
                    |           tn --[ leg n ]---+     (padn alike)
             clamp pair, CML input
                                          stoic_term: 2 legs x 8 slices + replica
    vtap --[ replica slice ]-- rep --> 1 mA   clamps --+-- stoic_comp: 1 pF MIM on rep,
    vtap --[ R_ext 400 ohm ]-- ext --> 1 mA   clamps --+   200 ohm and 2 pF a side
                                           stoic_sar -- code[4:0] -- drivers -- legs and replica
    ctp, ctn --> stoic_cml --> outp, outn (200 ohm loads, 2 mA tail from ibias)

The cells are stoic_tcoil (coil model and bridge MIM), stoic_esd (clamp
pair), stoic_term (termination legs and replica slice), stoic_comp
(StrongARM comparator with its input networks), stoic_cml (gain stage) and stoic_sar (trim search,
SystemVerilog). stoic_rx assembles them with sky130_fd_sc_hd gate drivers
and a nor2b comparator clock. The views and sizes of every cell are given
under `Blocks`_.

Pins
----

stoic_rx
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Description
   * - padp, padn
     - analog in
     - differential line input, AC-coupled off chip, biased by the
       termination at vtap
   * - outp, outn
     - analog out
     - CML output, 200 ohm to vdd, for a load equal to one CML input pair
       (about 100 fF a side)
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ground
   * - vtap
     - analog in
     - termination centre tap, 1.1 V, low impedance
   * - ibias
     - analog in
     - 100 uA from vdd into the gain stage's mirror, switched off in
       power-down
   * - rep
     - analog
     - replica slice, sinks the 1 mA calibration current during the trim
   * - ext
     - analog
     - external 400 ohm resistor to vtap, sinks the 1 mA calibration current
       during the trim
   * - cal_clk
     - digital in
     - trim clock, 50 MHz
   * - rst_n
     - digital in
     - asserted low, a trim starts on its release
   * - en
     - digital in
     - high for operation; low powers the gain stage down and stops the
       search, keeping the code. Changes within 10 ns after a rising edge of
       cal_clk
   * - track
     - digital in
     - each rising edge after done asks for one search on the replica;
       asynchronous
   * - done
     - digital out
     - high once the power-up trim has ended
   * - cal_on
     - digital out
     - high while the calibration currents are needed: from reset until
       done, and from one cycle before each tracking search's first trial to
       its last decision
   * - code[4:0]
     - digital out
     - the legs' code, 10000 from reset until done
   * - tp, tn
     - analog
     - termination terminals, for test

stoic_sar
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Description
   * - clk
     - in
     - cal_clk, rising edge
   * - rst_n
     - in
     - asynchronous reset, asserted low
   * - en
     - in
     - low holds cmp_en and cal_on low and stops a search, keeping both codes
   * - track
     - in
     - tracking request on each rising edge after done, through two
       flip-flops
   * - cmp
     - in
     - comparator decision, 1 when ext is above rep
   * - rcode[4:0]
     - out
     - the replica's trial and found code
   * - code[4:0]
     - out
     - the legs' code
   * - done
     - out
     - power-up trim ended
   * - cmp_en
     - out
     - arms the comparator clock, low in reset
   * - cal_on
     - out
     - calibration currents wanted, high in reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 36 9 12 9 34

   * - Condition
     - Min
     - Typ
     - Max
     - Notes
   * - Supply vdd (V)
     - 1.62
     - 1.8
     - 1.98
     -
   * - Temperature (C)
     - -40
     - 27
     - 125
     -
   * - Centre tap vtap (V)
     -
     - 1.1
     -
     - tested at 1.1 V only, from 0.5 ohm
   * - Bias current into ibias (uA)
     -
     - 100
     -
     -
   * - External resistor R_ext (ohm)
     -
     - 400, 1%
     -
     - returned to the vtap pin at the package
   * - Calibration current into rep and into ext (mA)
     -
     - 1.0
     -
     - tested at 1.0 mA only
   * - Mismatch between the two calibration currents (%)
     -
     -
     - 0.5
     - moves the trimmed termination one to one
   * - Voltage at rep and ext while the currents flow (V)
     - 0.6
     -
     - 0.8
     - compliance of the current sinks
   * - Calibration currents on before rst_n rises (ns)
     -
     - 30
     -
     - settled by the rise, 30 ns tested
   * - cal_clk frequency (MHz)
     -
     - 50
     -
     - tested and timed at 50 MHz only
   * - cal_clk duty cycle (%)
     -
     - 50
     -
     - tested at 50% only
   * - Data rate (Gb/s)
     -
     - 6
     -
     -
   * - Line swing at the pad (mVppd)
     -
     - 200
     -
     - settled in PRBS7's longest runs
   * - Source impedance (ohm, each side)
     -
     - 50
     -
     -

vtap, ibias, the calibration currents and cal_clk were simulated at their
typical values only, so no tolerance is given for them.

The testbenches hold vtap at 1.1 V from a source of 0.5 ohm, which also
supplies the 2 mA of calibration current during the trim. vtap is the gain
stage's input common mode, and it sets the overdrive of the termination's
switches, whose gates are driven to vss, and with it the replica's error.
It is therefore assumed to be a low-impedance 1.1 V that is steady from
before the trim onwards and below vdd at all times.

R_ext must be returned to the vtap pin at the package (a Kelvin connection),
not to the tap's source on the board. The replica returns to the tap inside
the die, so its 1 mA flows through the pin's resistance while R_ext's
current does not. The drop is an offset of the trim, 0.5 mV or about 0.1%
for 0.5 ohm, and it lowers the trimmed termination. The testbenches return
R_ext to the vtap net at the die, with the source's 0.5 ohm outside both
returns, so they contain no such offset.

The search balances the replica's drop against R_ext's, each carrying its
own calibration current. A ratio error between the two currents therefore
moves the trimmed termination by the same fraction. The termination's error
budget allots 0.5% of its 6% window (94 to 106 ohm) to this mismatch, so the
currents must match within 0.5%.

ext sits at vtap less 400 ohm times 1 mA, 0.70 V. rep sits at vtap less the
replica's drop, which follows the trial code, and both carry the
comparator's kicks. From the release of rst_n to the end of the search, rep
ranged from 0.620 V (ss_hot, 1.98 V) to 0.771 V (ff_cold, 1.98 V) and ext from
0.682 to 0.714 V in the trim bench at the five corners and both supply ends
(CI's ``signoff run signoff/stoic.toml`` on 2026-12-24, extracted core). The sinks pull rep and ext
towards vss and must hold their current and their match from 0.6 to 0.8 V.

The currents must be on and settled when rst_n rises, because the first
evaluation can follow the release by half a cal_clk period. The testbenches
switch both on at 20 ns, with a 1 ns edge, and release rst_n at 50 ns. In the
same trim runs, with ideal current sources, rep came within 0.1 mV of its
value at the release 19.4 ns after the currents reached 1 mA at the slowest
corner (ss_hot).

Each trial code settles for a cycle and a half of cal_clk, less the trim
logic's output delay, and the comparator evaluates in the low half (see
`Power-up and trim`_). The trim logic's flow is timed at 50 MHz, and every
testbench runs cal_clk at 50 MHz with a 50% duty cycle. No other frequency
or duty cycle was simulated.

Power-up and trim
-----------------

vdd must rise before vtap. The termination's switches are pfet_01v8 with
their n-well at vdd and their drains toward the tap, so with vtap up and
vdd low the drain junctions would conduct from the tap into vdd. Then ibias
is applied, rst_n is held low, the two calibration currents are switched on
and settle, and cal_clk runs.

On the release of rst_n the first rising edge of cal_clk arms the
comparator, which evaluates the MSB's trial in the following low half on
the replica's code held since reset. Every later trial code is held for two
cycles: the comparator stays idle in the first and evaluates in the low
half of the second, so the code has settled for 27 ns (30 ns less the
logic's 3 ns output budget) when it is decided. The search runs on the
replica alone, and the legs stay at 10000 until it ends. On the tenth
rising edge after the release the legs take the code found, done rises and
cal_on falls, 180 to 200 ns after the release at 50 MHz depending on where
the release falls in the cycle. The code then holds, and the calibration
currents can be switched off. A new pulse on rst_n repeats the trim.

Tracking
--------

The termination's poly moves with temperature (about 7% from -40 to 125 C,
see `Records from the model`_), and the replica moves with it while R_ext
does not. Once done is high, each rising edge of track asks for one search
on the replica, and the legs follow its results one LSB at a time, so the
termination holds its trim over temperature.

track is asynchronous and must stay high or low for at least two cal_clk
cycles (40 ns). cal_on rises on the third rising edge after track rises,
the first trial follows one cycle later, and cal_on falls on the edge of
the search's last decision, 11 edges (220 ns at 50 MHz) after it rose. The
system switches the two calibration currents on while cal_on is high; they
settle within the cycle before the first trial. A request that arrives
during a search or in power-down is held and served once the search ends
or en rises, and one held request is kept at most.

The legs move one LSB towards the replica's result on the edge that ends a
search, after two successive searches agree on the direction, or after 16
when the direction is against the legs' last step. The 16 keep comparator
noise at a code boundary from toggling the legs. A step changes the
termination by 1.6% (code 25) to 2.4% (code 4) on a rising edge of cal_clk,
and the data go on through it: in the step bench at tt the legs stepped from
01111 to 10000 under PRBS7 at 6 Gb/s with no bit error and a 286 mV eye over
the 254 bits around the step (CI's ``signoff run signoff/stoic.toml``,
2026-12-24). A drift of n LSB takes at least 2n searches to follow.

Each search draws the two calibration currents, 2 mA from the tap's source,
for the 220 ns that cal_on is high. At one request every 10 us this averages
44 uA; the request rate is the system's choice, and thermal drift is slow.

.. list-table:: Mode timing, cal_clk at 50 MHz
   :header-rows: 1
   :widths: 46 22 32

   * - Event
     - Rising edges of cal_clk
     - Time
   * - rst_n released to done, legs take the code
     - 10
     - 180 to 200 ns
   * - track rising to cal_on rising
     - 3
     - 40 to 60 ns
   * - cal_on rising to first trial on rcode
     - 1
     - 20 ns
   * - cal_on high for one tracking search
     - 11
     - 220 ns
   * - request to legs' step, same direction as the last
     - two searches
     - about 0.6 us, requests 300 ns apart
   * - request to legs' step, against the last
     - 16 searches
     - about 4.8 us, requests 300 ns apart
   * - logic outputs after a rising edge
     -
     - at most 3 ns (routed, 2.62 ns at the slow corner)

Power-down
----------

en low turns off the gain stage's mirror and tail, holds the comparator in
precharge, drops cal_on and stops a search, and keeps the code, so the line
stays terminated. The system switches ibias off at the same time. en is
taken by the logic on the rising edge of cal_clk, so it must change within
10 ns after a rising edge; the gain stage follows it at once. When en rises
with ibias back on, the stage restarts by itself. A power-up search that
en interrupted starts again from its first trial, and an interrupted
tracking search is served again as a held request. cal_clk was kept running
through power-down in the powerdown bench; stopping it was not simulated.

.. list-table:: Supply current by mode
   :header-rows: 1
   :widths: 34 22 22 22

   * - Mode
     - From vdd
     - From the tap's source
     - Run
   * - Operating, calibration idle
     - 2.121 mA at tt (at most 2.5)
     - none
     - receiver bench
   * - Power-up or tracking search
     - not measured
     - 2 mA while cal_on is high
     - track bench (currents switched by cal_on)
   * - Tracking, one request every 10 us
     - as operating
     - 44 uA average
     - computed, 2 mA for 220 ns in 10 us
   * - Power-down, en low and ibias off
     - 0.33 uA at tt, 0.25 to 1.53 uA over the corners
     - none
     - powerdown bench

The figures are from CI's ``signoff run signoff/stoic.toml`` of 2026-12-24.
After en rises with ibias back on, the output common mode is back within 10%
of its power-down excursion in 10.6 to 11.9 ns (11.2 ns at tt), and the code
is the one held before.

Electrical characteristics
--------------------------

The figures come from CI's ``signoff run signoff/stoic.toml`` on a clean
clone (2026-12-24) at the five corners: tt (1.8 V, 27 C), ss_hot and
ss_cold (1.62 V, 125 and -40 C, resistors and capacitors high) and ff_cold
and ff_hot (1.98 V, -40 and 125 C, low). Every cell is its extracted layout
(capacitance only), the comparator with its input networks and the kit's
gate-driver and clock cells included, and the coil is its lumped model. Min
and max are over the corners, and typical is tt. Every testbench loads each
pad with 50 fF to vss for its bond pad, which the IP does not contain, and
the Sdd11 and Zdd figures are for that load.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 10 12 22

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Notes
   * - Termination after trim (ohm)
     - 94 to 106
     - 98.75
     - 101.4
     - 101.8
     - at the temperature of the trim (drift in `Records from the model`_),
       both supply ends, min at ss_cold, 1.98 V, max at ff_cold
   * - Termination after trim, 30 mismatch samples at tt (ohm)
     - 94 to 106
     - 97.5
     -
     - 103.5
     - fixed seeds, codes 14 to 17
   * - Termination before trim, code 10000 (ohm)
     - reported
     - 84.8
     - 99.5
     - 117.0
     - ff_cold, ss_hot
   * - Termination at the pads, 50 MHz (ohm)
     - reported
     - 104.8
     - 107.4
     - 110.4
     - real part of Zdd at the found code, the coils' metal 5 in series;
       ff_cold, ss_hot
   * - Real part of Zdd at the pads, 5 GHz (ohm)
     - reported
     - 105.3
     - 117.2
     - 130.8
     - ss_hot, ff_cold
   * - Sdd11, 50 MHz to 5 GHz (dB)
     - at most -10
     - -23.2
     - -19.3
     - -15.1
     - worst at ff_cold, 1.15 GHz; -15 dB stretch met with 50 fF on each
       pad, and failing at ff_cold with bare pads
   * - Gain, pad to output (dB)
     - at least 2
     - 4.16
     - 5.90
     - 7.70
     - min at ff_hot
   * - Bandwidth, pad to output (GHz)
     - at least 3
     - 3.43
     - 3.66
     - 3.74
     - min at ff_cold
   * - Eye, PRBS7 at 6 Gb/s (mV)
     - at least 150
     - 234
     - 300
     - 385
     - best phase, 200 mVppd settled at the pads, min at ff_hot
   * - Bit errors, PRBS7 at 6 Gb/s
     - 0
     - 0
     - 0
     - 0
     - after the power-up trim
   * - Supply current, calibration idle (mA)
     - at most 2.5 at tt
     -
     - 2.122
     -
     - from the receiver transient after done
   * - Eye, PRBS7 at 8 Gb/s (mV)
     - stretch, at least 150
     - 223
     - 277
     - 338
     - min at ff_hot
   * - Model bandwidth against transistors (%)
     - -10 to +10
     - 0.69
     - 0.89
     - 0.96
     - model bench, five corners
   * - Termination after tracking (ohm)
     - 94 to 106
     - 100.29
     - 101.41
     - 101.82
     - track bench, trim 2.5% off, then two requests and one step; at
       ss_hot one LSB short of the replica's code
   * - Largest termination step while tracking (%)
     - at most 2.5
     - 1.65
     - 1.92
     - 2.24
     - max at ff_cold (code 6 to 7)
   * - Supply current, en low and ibias off (uA)
     - at most 10 at tt
     - 0.25
     - 0.33
     - 1.53
     - powerdown bench, max at ff_hot
   * - Wake, output common mode within 10% (ns)
     - at most 50
     - 10.6
     - 11.2
     - 11.9
     - from en rising with ibias, max at ss_hot
   * - Bit errors across a legs' step, 01111 to 10000
     - 0
     -
     - 0
     -
     - step bench at tt, eye 286 mV over those bits

Further figures from the same run: the eye at the centre between crossings
is 272 mV at tt and 216 mV at ff_hot, the pads' settled amplitude is 199.95
to 199.97 mVppd with a peak-to-peak swing of 240 mVppd at tt, the real part of
the differential input at 3 GHz is 85.6 to 89.4 ohm, and the worst mode
conversion Scd11 is -67.2 dB. The drive is about 396 mVppd open circuit at tt
behind 50 ohm a side, scaled at each corner by 0.974 (ss_hot) to 1.019
(ff_cold) so that the pads settle at 200 mVppd (402 mVppd at tt at 8 Gb/s).
Every trial of the trim had settled to within 0.26 mV over its evaluation
(settle_mv). The termination at tp and tn is the trimmed one above.

The trim acts at DC. An off branch of the termination returns to AC ground
through its switch's drain junction, so above a few hundred megahertz every
branch is in circuit and the array falls towards its code-31 value (66 to
78 ohm over the corners). The pads see this directly near 1 GHz, and the
coil, built for a 50 ohm far end, turns it into a rise of Re Zdd at 5 GHz,
so the array's off branches, not the clamps, limit Sdd11 at both ends of the
band (see the Zdd curve).

The trim logic's flow (stock OpenROAD flow, sky130hd, slow and fast
libraries with a 5% derate) gives 0.38 ns of setup slack, 0.21 ns of hold
slack, a worst output arrival of 2.62 ns after the clock edge against the
3 ns budget, and no routing violation.

Noise
~~~~~

ngspice gives no noise in transient, so the noise bench runs a .noise
analysis of the extracted core at the code that the power-up search finds,
driven by a 100 ohm differential source (two 50 ohm resistors) and loaded
as in the ac bench. It is a design bench held to no row, run by ``make
blocks``. The table gives ``signoff sim signoff/stoic.toml noise`` on
2026-12-24. The input noise is referred to the open-circuit differential
source voltage and includes the source resistors' own noise.

.. list-table::
   :header-rows: 1
   :widths: 20 16 32 32

   * - Corner
     - Code
     - Input, 50 MHz to 5 GHz (uV rms)
     - Output, 50 MHz to 5 GHz (uV rms)
   * - tt
     - 15
     - 427
     - 337
   * - ss_hot
     - 25
     - 526
     - 427
   * - ss_cold
     - 21
     - 358
     - 342
   * - ff_cold
     - 7
     - 335
     - 319
   * - ff_hot
     - 11
     - 517
     - 332

Records from the model
~~~~~~~~~~~~~~~~~~~~~~

These come from the Verilog-A model with the parameters that the model
bench fits at each corner (``make records`` on 2026-12-24), not from
transistors.

- Every code at every corner: 100 ohm lies inside the trim range, with the
  search landing between code 8 (ff_cold) and code 25 (ss_hot).
- Drift after trim without tracking: a termination trimmed at -40 C and
  held at 125 C reads 106.9 ohm (ss) and 107.0 ohm (ff), and one trimmed at
  125 C and held at -40 C reads 94.3 ohm (ss) and 93.5 ohm (ff). Three of the
  four cases leave 94 to 106 ohm, so the power-up trim holds within 6% only
  near the temperature at which it ran.
- Drift with tracking: the legs end on the code that a search finds where
  they run, 99.6 to 100.6 ohm in all four cases.
- A 1% error of R_ext moves the trimmed termination by -1.8 to +1.8%, within
  94 to 106 ohm at every corner.
- Sdd11 at tt is at most -14.2 dB at every code (worst at code 0).

ESD
---

Each of padp's and padn's centre taps, ext and rep carries a clamp pair: a
gate-grounded nfet_01v8 to vss and a gate-tied pfet_01v8 to vdd, each 384 um
wide at L = 0.18 um in 64 fingers. The width is set for the 1.33 A peak of a
2 kV human-body-model zap at 4 mA/um, sizing by second-breakdown current per
unit width as described in A. Amerasekera and C. Duvvury, "ESD in Silicon
Integrated Circuits", 2nd edition, Wiley, 2002 (chapter on MOS protection
devices). The 4 mA/um figure is an assumption for silicided thin-oxide
devices and is neither measured on SKY130 nor taken from the kit. Every
conductor on the zap path, from the diffusion contacts to the rail buses,
carries the 1.33 A at no more than 0.1 A/um^2, a design density assumed
because the kit gives no pulsed rule. Each device's guard ring is contacted
on all four sides, and the nfet is enclosed by a second ring of n tap tied
to vdd against latch-up. No ESD event is simulated. A zap from a pad to vss
through the pfet relies on the pad ring's power clamp between vdd and vss,
which is assumed and is not part of this IP.

Curves
------

``make datasheet-png`` draws the plots below from signoff's run folders,
and it stops if the Sdd11, gain and bandwidth that it computes from the ac
runs differ from those that signoff judged. In the captions the extracted
core means every cell as its extracted layout (capacitance only), the
kit's standard cells included, and the coil as its lumped model. The
plots of the ac, term_code and trim benches also print their run and
netlist below the axes. ``signoff run`` runs no bench that no row uses, so
the termination against code comes from ``signoff sim``.

.. figure:: sdd11.png

   Sdd11 against frequency, with 50 fF on each pad, and the -10 dB limit
   over 50 MHz to 5 GHz. The dots are each corner's worst point in the band
   as signoff judged it. From the ac bench in CI's ``signoff run
   signoff/stoic.toml`` on 2026-12-24, five corners, extracted core.

.. figure:: zdd.png

   Real and imaginary parts of the differential input impedance at the
   pads against frequency, with 50 fF on each pad, at tt and at the corner
   of the worst Sdd11. At 50 MHz the real part is the trimmed termination
   plus the coils' metal 5 resistance (four halves in the path). Above a few
   hundred megahertz the array's off branches conduct through their
   switches' junctions, and the coil turns the array's falling resistance
   into a rise at the band edge. From the ac bench in CI's ``signoff run
   signoff/stoic.toml`` on 2026-12-24, extracted core.

.. figure:: gain.png

   Gain from the pads to the gain stage's output against frequency, with
   each corner's -3 dB point as judged. From the ac bench in CI's
   ``signoff run signoff/stoic.toml`` on 2026-12-24, five corners, extracted
   core.

.. figure:: term_code.png

   Differential termination against code at DC, with 94 and 106 ohm
   marked. From the term_code bench in ``signoff sim signoff/stoic.toml
   term_code`` on 2026-12-23, five corners, the extracted termination array
   alone.

.. figure:: trim_tt.png

   Power-up trim (the replica's trial code, ext and rep against time). From
   the trim bench in CI's ``signoff run signoff/stoic.toml`` on 2026-12-24, tt
   at 1.8 V with no mismatch, extracted core.

.. figure:: track_tt.png

   Tracking: the power-up trim against R_ext 2.5% high, then R_ext at 400 ohm
   and two track requests. The replica's code (rcode) searches while cal_on
   is high, and the legs' code steps once after the second search agrees with
   the first. From the track bench in CI's ``signoff run signoff/stoic.toml``
   on 2026-12-24, tt, the calibration path extracted.

.. figure:: step_tt.png

   The legs' step from 01111 to 10000 under PRBS7 at 6 Gb/s: code, the
   differential voltage at tp and tn, and the gain stage's output. From the
   step bench in CI's ``signoff run signoff/stoic.toml`` on 2026-12-24, tt,
   extracted core.

.. figure:: eye_tt.png

   Eye at the gain stage's output, PRBS7 at 6 Gb/s after the power-up trim,
   at tt. From the receiver bench in CI's ``signoff run signoff/stoic.toml``
   on 2026-12-24, extracted core. The plot is the bench's own, and
   ``make datasheet-png`` copies it.

.. figure:: eye_ff_hot.png

   As above at ff_hot, the corner with the smallest eye. From the receiver
   bench in CI's ``signoff run signoff/stoic.toml`` on 2026-12-24, extracted
   core.

Blocks
------

The table gives the views that the repository holds for each cell. No cell
has a Liberty or LEF view. stoic_rx has no layout of its own, and the coil
is a lumped model with no layout.

.. list-table::
   :header-rows: 1
   :widths: 13 12 13 16 13 13 12 8

   * - Cell
     - xschem schematic and symbol
     - Hand-written SPICE
     - Layout
     - Extraction
     - Verilog-A
     - SystemVerilog
     - Liberty, LEF
   * - stoic_tcoil
     - yes
     - no
     - none, lumped model
     - no
     - stoic_coil
     - no
     - no
   * - stoic_esd
     - yes
     - no
     - Magic script
     - capacitance only
     - c_clamp of stoic_coil
     - no
     - no
   * - stoic_term
     - yes
     - no
     - Magic script
     - capacitance only
     - stoic_leg, legs only
     - no
     - no
   * - stoic_comp
     - yes
     - no
     - Magic script
     - capacitance only
     - no
     - no
     - no
   * - stoic_cml
     - yes
     - no
     - Magic script
     - capacitance only
     - stoic_gain
     - no
     - no
   * - stoic_sar
     - no
     - no
     - routed by the stock OpenROAD flow
     - OpenRCX, within the flow
     - no
     - yes, with its co-simulation wrapper
     - no
   * - stoic_rx
     - no
     - yes, over stoic_rx_core
     - none
     - no
     - no
     - no
     - no

``make layouts`` runs the Magic scripts in batch and writes their GDS to
build/layout, and signoff extracts the drawn cells whenever a bench uses
them. ``make flow`` places and routes stoic_sar into build/flow and writes
no LEF or Liberty for it. The Verilog-A modules cover the path from the pads
to the gain stage's output, and the replica slice and the comparator have
no model.

.. list-table::
   :header-rows: 1
   :widths: 14 26 12 48

   * - Cell
     - Size (um)
     - Area (um^2)
     - Source
   * - stoic_tcoil
     - 189.8 outer diameter
     -
     - not drawn, an octagonal spiral of 3 turns on metal 5 (Design notes,
       T-coil), two in stoic_rx
   * - stoic_esd
     - 39.20 by 35.12
     - 1,377
     - GDS bounding box, four in stoic_rx
   * - stoic_term
     - 563.40 by 112.85
     - 63,580
     - GDS bounding box
   * - stoic_comp
     - 84.46 by 69.24
     - 5,848
     - GDS bounding box, with both input networks
   * - stoic_cml
     - 58.30 by 34.60
     - 2,017
     - GDS bounding box
   * - stoic_sar
     - 70 by 70 die, 60 by 60 core
     - 4,900
     - ``signoff sim signoff/stoic.toml flow`` on 2026-12-23, 2,268 um^2 of
       cells, 66% of the core (Design notes, Trim logic flow)
   * - stoic_rx
     - no layout
     -
     -

The bounding boxes are those of the top cells that ``make layouts`` wrote
on 2026-12-24 from this revision's layout scripts, read with klayout's
Python module.

Layout
------

The clamp pair, the termination array with its replica, the comparator with
its input networks and the gain stage are drawn in Magic from the kit's
device generators (``make layouts``). Each passed DRC and LVS in its own
configuration in CI's run of 2026-12-24. The
pictures are drawn from
their GDS by ``make layout-png`` in the kit's layer colours. They show
layouts, not simulations.

.. figure:: layout_stoic_esd.png

   Clamp pair (stoic_esd), with the nfet below, inside its second ring, and
   the pfet above, joined by the metal 4 io spine. Drawn by
   ``make layouts`` and pictured by ``make layout-png`` on 2026-12-24.

.. figure:: layout_stoic_term.png

   Termination array with its replica (stoic_term). Drawn by
   ``make layouts`` and pictured by ``make layout-png`` on 2026-12-23.

.. figure:: layout_stoic_comp.png

   Comparator with its input networks (stoic_comp), mirror-symmetric about
   the clock's vertical axis, with the MIM columns at the sides. Drawn by
   ``make layouts`` and pictured by ``make layout-png`` on 2026-12-24.

.. figure:: layout_stoic_cml.png

   Gain stage (stoic_cml). Drawn by ``make layouts`` and pictured by
   ``make layout-png`` on 2026-12-23.

Limitations
-----------

- The coil is a lumped model of a 3-turn, 189.8 um octagonal spiral on metal
  5, and the only cell simulated from its schematic. It is not drawn, and
  Magic extracts no inductance.
- Extraction is capacitance only. The tp and tn buses add about 0.5 ohm by
  hand calculation, which the figures above do not include.
- The trim is valid near the temperature at which it ran.
