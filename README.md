# STOIC

STOIC is the differential input of a 6 Gb/s camera-link receiver on SKY130.
Each pad reaches the receiver through a bridged T-coil with equal halves,
which hides the ESD clamps' capacitance behind a constant 50 ohm input. The
far end of each coil is one leg of a 100 ohm res_high_po termination, trimmed
at power-up by a successive-approximation search that compares a replica
slice of the termination with an external precision resistor. A resistively
loaded CML pair at the coils' centre taps is the gain stage. The link is
AC-coupled off chip, and a bench voltage of 1.1 V holds the termination's
centre tap.

```
 padp --+-- L1 --+-- L2 --+-- tp --[ leg p, 8 slices ]--+
        |        ctp       |                             +-- vtap (1.1 V)
        +------- CB -------+                             |
                 |                  tn --[ leg n, 8 slices ]--+   (padn alike)
          ESD clamps, CML input
 vtap --[ replica slice ]-- rep --> 1 mA --+
 vtap --[ R_ext 400 ohm ]-- ext --> 1 mA --+-- StrongARM + SR latch -- stoic_sar -- code[4:0]
 CML outp/outn --> copy of the CML stage on its own supply (vload)
```

## Results

All figures are from the schematic with estimated wire loads (no layout is
drawn yet), from `signoff run signoff/stoic.toml` on 2026-12-22 at the
corners tt (1.8 V, 27 C), ss_hot and ss_cold (1.62 V, 125 and -40 C,
passives high) and ff_cold and ff_hot (1.98 V, -40 and 125 C, passives low).

| Row | Limit | Worst | At | Typical |
|---|---|---|---|---|
| Termination after trim, both supply ends | 94 to 106 ohm | 98.8 ohm | ss_cold, 1.98 V | 99.5 ohm |
| Termination after trim, 30 mismatch samples | 94 to 106 ohm | 101.7 ohm | tt | |
| Termination before trim (code 10000) | reported | 84.8 and 117.0 ohm | ff_cold, ss_hot | 99.5 ohm |
| Sdd11, 50 MHz to 5 GHz | at most -10 dB | -16.3 dB | ff_cold | -21.0 dB |
| Gain, pad to output | at least 2 dB | 4.0 dB | ff_hot | 6.0 dB |
| Bandwidth, pad to output | at least 3 GHz | 4.43 GHz | ss_cold | 4.73 GHz |
| Eye, PRBS7 at 6 Gb/s, 200 mVppd at the pad | at least 150 mV | 235 mV | ff_hot | 298 mV |
| Bit errors, PRBS7 at 6 Gb/s | 0 | 0 | every corner | 0 |
| Supply current, calibration idle | at most 2.5 mA at tt | | | 1.89 mA |
| Eye at 8 Gb/s (stretch) | at least 150 mV | 221 mV | ff_hot | 281 mV |
| Sdd11 (stretch) | at most -15 dB | -16.3 dB | ff_cold | |

![Eye at the gain-stage output, tt, PRBS7 at 6 Gb/s](doc/eye_tt.png)

The eye above is the receiver bench at tt from the same run (schematic).

The model, the trim logic's flow and the layouts are not built yet, so their
rows are open. `signoff/pending` lists every open row and part with its
reason, and CI prints it.

## Commands

The project needs these tools on the PATH: ngspice 45 with its vlnggen
script, xschem, Icarus Verilog, Verilator, and `signoff`, the sign-off
command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that every failing item is on the pending list.

Test, as CI runs it (builds the netlists and the co-simulation library, runs
the Python and logic tests, then `signoff run` on every configuration in
signoff/):

    make test

The whole input at typical: power-up trim, then PRBS7 at 6 Gb/s, printing the
trimmed termination, the eye and the supply current, and writing the eye
plot to build/eye_tt.png:

    make receiver

`make blocks` runs the design benches of the clamps, gain stage,
termination and comparator.

CI installs its packages with `.ci/run` and runs `make test`. On a clean
clone with 8 cores, `.ci/run` took 207 s of wall time, of which `signoff run`
was about 3 minutes. One receiver run at
ss_cold took 65 s on one core (`signoff sim`).

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics; xschem/draw holds the scripts that drew them |
| spice/ | stoic_rx, the whole input, as hand-written SPICE |
| rtl/ | stoic_sar, the trim search, and its co-simulation wrapper |
| benches/ | the signoff benches; benches/blocks holds the design benches |
| stoic/ | S-parameter, PRBS7 and eye measurement code |
| tests/ | Python and logic tests; tests/faults holds the planted faults |
| doc/ | design review and design notes |
