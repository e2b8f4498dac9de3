STOIC leg step under data: PRBS7 at 6 Gb/s while tracking moves the legs from 01111 to 10000

.include ../build/prbs7_step.inc
.csparam stop=905.5n
.csparam begin=860n
* The searches take most of this run, so the step may grow to 250 ps. At tt the
* receiver's eye moved by 0.18 mV between 50 and 200 ps.
.csparam tmax=250p
.include receiver.inc

ibias vdd ibias 100u
ven en_src 0 {vdd}
ren en_src en 50

* calibration currents, on during reset
ical_rep rep 0 pwl(0 0 20n 0 21n 1m)
ical_ext ext 0 pwl(0 0 20n 0 21n 1m)

* R_ext at 400 ohm, on which the power-up trim at tt ends at code 01111, then at
* 395 ohm, on which the replica's search ends at 10000. It stands for the drift
* of the array after power-up, which a transient cannot make.
bext vtap ext i=v(vtap,ext)/pwl(time, 0, 400, 270n, 400, 280n, 395, 1, 395)
cext ext 0 1p

* two track requests; the second search steps the legs on the edge of cal_clk at 880 ns
vtrack track_src 0 pulse(0 {vdd} 305n 30p 30p 150n 300n 2)
rtrack track_src track 50
.end
