# STOIC

STOIC is the differential input of a 6 Gb/s camera-link receiver on SKY130.
Each pad reaches the receiver through a bridged T-coil with equal halves,
which hides the ESD clamps' capacitance behind a constant 50 ohm input. The
far end of each coil is one leg of a 100 ohm res_high_po termination, trimmed
at power-up by a successive-approximation search that compares a replica
slice of the termination with an external precision resistor. A resistively
loaded CML pair at the coils' centre taps is the gain stage. The link is
AC-coupled off chip, and a bench voltage of 1.1 V holds the termination's
centre tap. After power-up, searches on the replica alone, one for each
rising edge of track, let the legs follow temperature one LSB at a time, and
en low powers the gain stage down while the trim is kept.

```
 padp --+-- L1 --+-- L2 --+-- tp --[ leg p, 8 slices ]--+
        |        ctp       |                             +-- vtap (1.1 V)
        +------- CB -------+                             |
                 |                  tn --[ leg n, 8 slices ]--+   (padn alike)
          ESD clamps, CML input
 vtap --[ replica slice ]-- rep --> 1 mA   clamps --+-- stoic_comp: 1 pF MIM on rep,
 vtap --[ R_ext 400 ohm ]-- ext --> 1 mA   clamps --+   200 ohm and 2 pF a side, StrongARM, SR latch
                                     stoic_sar -- rcode[4:0] -- drivers -- replica
                                                  code[4:0] -- drivers -- legs   (en, track in; done, cal_on out)
 CML outp/outn --> copy of the CML stage on its own supply (vload)
```

## Results

CI's `signoff run signoff/stoic.toml` on a clean clone on 2026-12-24 meets every
row of the specification at the five corners. Every cell is simulated from
its extracted layout (capacitance only): the clamps, the termination array,
the comparator with its input networks, the gain stage and the kit's gate
driver and clock cells. The coil is its lumped model, as the specification
keeps it, so signoff's table marks the rows "met on the schematic" and names
stoic_tcoil alone. The logic's rows come from Icarus and the stock OpenROAD
flow.

| Row | Limit | Worst, corner | View | Bench in CI |
|---|---|---|---|---|
| Bit errors, PRBS7 at 6 Gb/s after the power-up trim | 0 | 0 at every corner | extracted, coil model | receiver |
| Termination after trim, both supply ends | 94 to 106 ohm | 98.75 ohm (ss_cold, 1.98 V), 101.82 ohm (ff_cold, 1.98 V) | extracted, coil model | trim |
| Termination after trim, 30 mismatch samples at tt | 94 to 106 ohm | 97.47 and 103.51 ohm | extracted, coil model | trim |
| Termination before trim, code 10000 | reported | 84.76 to 116.96 ohm | extracted, coil model | trim |
| Sdd11, 50 MHz to 5 GHz | at most -10 dB | -15.11 dB (ff_cold) | extracted, coil model, 50 fF a pad | ac |
| Gain, pad to output | at least 2 dB | 4.16 dB (ff_hot) | extracted, coil model | ac |
| Bandwidth, pad to output | at least 3 GHz | 3.43 GHz (ff_cold) | extracted, coil model | ac |
| Eye, PRBS7 at 6 Gb/s, 200 mVppd at the pads | at least 150 mV | 234 mV (ff_hot) | extracted, coil model | receiver |
| Supply current, calibration idle | at most 2.5 mA at tt | 2.12 mA | extracted, coil model | receiver |
| Model bandwidth against the transistors | -10 to 10% | 0.96% (ss_hot) | extracted, coil model | model |
| Sdd11, stretch | at most -15 dB | -15.11 dB (ff_cold) | extracted, coil model, 50 fF a pad | ac |
| Eye at 8 Gb/s, stretch | at least 150 mV | 223 mV (ff_hot) | extracted, coil model | receiver_8g |
| Logic bench, failures | 0 | 0 | RTL in Icarus | logic |
| Outputs unknown after reset | 0 | 0 | RTL in Icarus | logic |
| Routed logic's setup and hold slack | at least 0 ns | 0.378 and 0.207 ns | routed logic | flow |
| Routing violations | 0 | 0 | routed logic | flow |

The corner-by-corner figures are in the datasheet under Electrical
characteristics. The modes have rows of the project's own in the same
configuration, and the same run meets each of them. The figures are from
the calibration path alone (track), the whole input (powerdown, step), and
the logic.

| Row | Limit | Worst, corner | Corners |
|---|---|---|---|
| Termination after tracking, from a trim 2.5% off | 94 to 106 ohm | 101.82 ohm (ff_cold) | five |
| Largest step of the termination while tracking | at most 2.5% | 2.24% (ff_cold) | five |
| Trials' settling over an evaluation | at most 1 mV | 0.26 mV (ss_hot, 1.62 V) | five, both supply ends |
| Supply current, en low and ibias off | at most 10 uA at tt | 0.33 uA at tt, 1.53 uA at ff_hot | tt, reported at five |
| Output common mode back after en rises | within 50 ns | 11.9 ns (ss_hot) | five |
| Code kept through power-down | equal | equal | five |
| Pads' settled amplitude | 196 to 204 mVppd | 199.95 to 199.97 mVppd | five |
| Bit errors across the legs' step 01111 to 10000 | 0 | 0, eye 286 mV | tt |
| Routed logic's output arrival | at most 3 ns | 2.62 ns | slow, fast |

The drawn blocks each pass their own configuration (DRC, LVS and one row,
extracted): the clamp pair at most 583 fF (543 fF at tt, 572 fF at ss_hot),
the comparator's offset with kickback within 6 mV (-0.25 mV at each of its
corners, 4.6 mV for the mean plus 3 sigma over 30 mismatch samples at tt,
outside CI), the replica's error against a leg slice -0.8 to 1.2% (0.17% at
tt), and the stage's gain at least 3 dB (4.45 dB at ff_hot).

From the model (`make records`, 2026-12-24), a termination trimmed at one
temperature end and held at the other leaves 94 to 106 ohm in three of four
cases (93.5 to 107.0 ohm), and with tracking all four end within 99.6 to
100.6 ohm.

![Eye at the gain-stage output, tt, PRBS7 at 6 Gb/s](doc/eye_tt.png)

The eye above is the receiver bench at tt from the same run, as stoic.eye
draws it (`make receiver` writes it to build/eye_tt.png).

| Clamp pair | Termination array | Comparator | Gain stage |
|---|---|---|---|
| ![stoic_esd](doc/layout_stoic_esd.png) | ![stoic_term](doc/layout_stoic_term.png) | ![stoic_comp](doc/layout_stoic_comp.png) | ![stoic_cml](doc/layout_stoic_cml.png) |

The layouts above are drawn by `make layouts` and pictured by
`make layout-png` (2026-12-24).

The Verilog-A model of the termination, the coil network and the gain stage
takes its parameters from block runs at each corner and is compared with the
transistors on the pad-to-output bandwidth (row model_bw). doc/datasheet.rst
is the datasheet, with the curves that `make datasheet-png` draws.
`signoff/pending` lists every open row and part with its reason, and CI
prints it.

## Commands

The project needs these tools on the PATH: ngspice 45 with its vlnggen
script, OpenVAF, xschem, Magic with the kit's sky130A set-up, Icarus
Verilog, Verilator, OpenROAD and Yosys with OpenROAD-flow-scripts in
$FLOW_HOME, and `signoff`, the sign-off command. The layout pictures need the
klayout module of $PYTHON_EXE. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item is on the pending
list.

Test, as CI runs it (builds the netlists and the co-simulation library, runs
the Python and logic tests, then `signoff run` on every configuration in
signoff/):

    make test

The whole input at typical: power-up trim, then PRBS7 at 6 Gb/s, printing the
trimmed termination, the eye and the supply current, and writing the eye
plot to build/eye_tt.png:

    make receiver

`make flow` places and routes the trim search through the stock
OpenROAD-flow-scripts flow for sky130hd into build/flow, and prints its
worst setup and hold slack over the slow and fast corners and the router's
violation count.

`make blocks` runs the design benches of the clamps, gain stage,
termination, comparator and gate drivers, and the noise and input-impedance
(zdd) benches of the whole input. `make crossings` runs each block's bench and
the trim, ac, receiver, track and powerdown benches at the three crossings of process,
passives and supply (benches/crossings.toml), and `make mismatch-worst` runs
30 mismatch samples of the trim bench at ss_cold and 1.98 V and of the
comparator at tt. Their results
are in the design notes. `make layout-png` redraws the layout pictures in
doc/.

Records too long for CI come from the model. `make model-params` runs the
model bench at the five corners, which writes the fitted parameters of each
corner to its run folder, and `make records` reads them and records the
termination at every code and corner, the drift of a trimmed termination
over temperature, the trim against a 1% error of R_ext and Sdd11 against
code at tt in build/records. A record that misses its limit makes the target
fail after its table is written. The records were last made on 2026-12-24
on the core as it stands, and their results are in the design notes under
Records from the model.

`make datasheet-png` draws the datasheet's plots in doc/ from the ac,
term_code, trim and receiver runs that signoff leaves in build/signoff/, by
default from each bench's `signoff sim` folder. PLOTS passes other folders
and corners to doc/plots.py, whose `--help` lists them. It stops without
drawing when a file of a corner is missing, or when the Sdd11, gain and
bandwidth that it computes from the ac runs differ from those in the same
folder's spec/values.csv, the figures that signoff judged. The caption of
each plot names the run and the netlist.

The leaf cells have xschem symbols beside their schematics. Start xschem
with `--rcfile xschem/xschemrc`, which adds xschem/ to the PDK's library
path, to place them in a schematic of your own. The netlists are built with
the same file. Note that xschem takes the order of the .subckt line from the
symbol, so a symbol's pins must keep the names, order and directions of its
schematic's pins, which the Python tests check.

CI runs `.ci/run`, which installs its packages and runs `make test`, and its
last run, on a clean clone on 2026-12-24, took 2058 s of wall time on an
otherwise idle machine with 8 cores (`nproc`), with 158 Python and logic
tests passed and SIGNOFF PASS on all five configurations. That is about 4
minutes over the aim of 30, because the drawn comparator and the kit's
extracted cells lengthen every receiver run (238 to 296 s of ngspice, against
208 to 258 s before) and the comparator's own configuration adds about 3
minutes. Python packages are pinned in requirements.txt at the versions that
run used.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics and symbols, and the xschemrc |
| spice/ | stoic_rx, the whole input, as hand-written SPICE |
| layout/ | Magic scripts of the clamp pair, the termination array, the comparator and the gain stage, and the picture script |
| rtl/ | stoic_sar, the trim search, and its co-simulation wrapper |
| flow/ | the trim search's flow script, its ORFS configuration and SDC |
| model/ | the Verilog-A model of the termination legs, the coil network and the gain stage |
| benches/ | the signoff benches; benches/blocks holds the design benches |
| stoic/ | S-parameter, PRBS7 and eye measurement code, the model's fit and the reader of the flow's figures |
| tests/ | Python and logic tests; tests/cases holds their decks, tests/faults the planted faults |
| doc/ | design review, design notes and the plot generator |
