STOIC power-down: power-up trim, then en low with ibias off, then both back

.include ../spice/stoic_rx.spice
.include rx_bench.inc
.include rx_cal.inc
.param vdd=1.8 vload=1.8

cpadp padp 0 50f
cpadn padn 0 50f

xdut padp padn outp outn vdd 0 vtap ibias rep ext cal_clk rst_n en track done cal_on code4 code3 code2 code1 code0 tp tn stoic_rx
xload outp outn loadp loadn ibias_load vload vload 0 stoic_cml

* en changes 5 ns after a rising edge of cal_clk, as the logic requires, and the
* system switches ibias with it
ibias vdd ibias pwl(0 100u 285n 100u 285.1n 0 405n 0 405.1n 100u)
ven en_src 0 pwl(0 {vdd} 285n {vdd} 285.03n 0 405n 0 405.03n {vdd})
ren en_src en 50
vtrack track_src 0 0
rtrack track_src track 50

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(vdd) i(vdd) v(en)
tran 50p 500n 0 1n
let vcm = (v(outp) + v(outn))/2
let legs = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4))/v(vdd)
wrdata powerdown.txt vcm legs i(vdd) v(en)
meas tran idle avg i(vdd) from=260n to=280n
meas tran asleep avg i(vdd) from=330n to=400n
meas tran code_before find legs at=280n
meas tran code_after find legs at=495n
meas tran vcm_asleep find vcm at=400n
meas tran vcm_final avg vcm from=480n to=500n

* wake: the last instant at which the common mode is more than 10% of its
* power-down excursion away from its final value
let excursion = abs(vcm - vcm_final)/abs(vcm_asleep - vcm_final)
meas tran woken when excursion=0.1 fall=last from=405n to=500n
let idd_ma = -1000*idle
let idd_pd_ua = -1e6*asleep
let wake_ns = 1e9*(woken - 405n)
let code_kept = 1 - abs(code_after - code_before)
print idd_ma idd_pd_ua wake_ns code_before code_after code_kept vcm_asleep vcm_final
.endc
.end
