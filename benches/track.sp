STOIC tracking: power-up trim against R_ext 2.5% high, then R_ext at 400 ohm and track requests

.include ../spice/stoic_rx.spice
.include rx_bench.inc
.param vdd=1.8 vload=1.8

* calibration path, drivers, logic and array alone
xdut tp tn rep ext vtap vdd 0 cal_clk rst_n en track done cal_on
+ rcode4 rcode3 rcode2 rcode1 rcode0 code4 code3 code2 code1 code0 stoic_trim

* differential test current
itest tn tp 100u

* calibration currents, switched by the system while cal_on is high
gcal_rep rep 0 cal_on 0 {1m/vdd}
gcal_ext ext 0 cal_on 0 {1m/vdd}

* R_ext 2.5% high during the power-up search, 1 to 2 LSB, then 400 ohm. A
* temperature step after power-up moves the legs and the replica alike against
* R_ext, which a transient cannot do, so R_ext moves instead.
bext vtap ext i=v(vtap,ext)/pwl(time, 0, 410, 270n, 410, 280n, 400, 1, 400)
cext ext 0 1p

* powered up; two track requests 300 ns apart, enough for one step
ven en_src 0 {vdd}
ren en_src en 50
vtrack track_src 0 pulse(0 {vdd} 305n 30p 30p 150n 300n 2)
rtrack track_src track 50

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(code0) v(code1) v(code2) v(code3) v(code4) v(rcode0) v(rcode1) v(rcode2) v(rcode3) v(rcode4)
+ v(done) v(cal_on) v(vdd) v(rep) v(ext)
tran 50p 900n 0 1n

* termination 15 ns after each rising edge of cal_clk, once the legs can have moved
let term = (v(tp) - v(tn))/100u
let legs = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4))/v(vdd)
let replica = (v(rcode0) + 2*v(rcode1) + 4*v(rcode2) + 8*v(rcode3) + 16*v(rcode4))/v(vdd)
wrdata track.txt term legs replica v(cal_on)
meas tran trimmed_ohm find term at=295n
meas tran trimmed_code find legs at=295n
meas tran done_at find v(done) at=295n
let steps = 0
let step_pct = 0
let previous = trimmed_ohm
let t = 315n
while t < 896n
  meas tran now find term at=$&t
  let change = 100*abs(now/previous - 1)
  if change > 0.5
    let steps = steps + 1
  end
  if change > step_pct
    let step_pct = change
  end
  let previous = now
  let t = t + 20n
end
meas tran term_ohm find term at=895n
meas tran code find legs at=895n
meas tran rcode find replica at=895n
meas tran rail find v(vdd) at=295n
let done_level = done_at/rail
print trimmed_ohm trimmed_code done_level term_ohm code rcode steps step_pct
.endc
.end
