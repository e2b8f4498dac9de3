.include ../spice/stoic_rx.spice
.include rx_bench.inc
.param vdd=1.8 vload=1.8

* pad drive, about 396 mVppd open circuit at tt
* The pads' settled amplitude follows the coils' metal 5 resistance and the
* array over the corners, so each corner's drive is scaled to settle them at
* 200 mVppd in PRBS7's longest runs. The corner is told by its supply and
* temperature.
.param drive_tt=1 drive_ss_hot=0.9736 drive_ss_cold=0.9991 drive_ff_cold=1.0190 drive_ff_hot=1.0061
bdrivep drvp 0 v = 1.1 + ({vdd} < 1.7 ? (temper > 50 ? {drive_ss_hot} : {drive_ss_cold})
+ : ({vdd} > 1.9 ? (temper > 50 ? {drive_ff_hot} : {drive_ff_cold}) : {drive_tt})) * (v(srcp) - 1.1)
bdriven drvn 0 v = 1.1 + ({vdd} < 1.7 ? (temper > 50 ? {drive_ss_hot} : {drive_ss_cold})
+ : ({vdd} > 1.9 ? (temper > 50 ? {drive_ff_hot} : {drive_ff_cold}) : {drive_tt})) * (v(srcn) - 1.1)
rsrcp drvp padp 50
rsrcn drvn padn 50
cpadp padp 0 50f
cpadn padn 0 50f

xdut padp padn outp outn vdd 0 vtap ibias rep ext cal_clk rst_n en track done cal_on code4 code3 code2 code1 code0 tp tn stoic_rx
xload outp outn loadp loadn ibias_load vload vload 0 stoic_cml

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(padp) v(padn) v(tp) v(tn) v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(vdd) i(vdd)
* the tmax limit lets the step grow through the search, where a bare 5p held
* it to 5 ps, and the drive's pwl corners are breakpoints that keep it fine at
* the data edges
tran 5p $&stop 0 $&tmax
let last = stop - 0.5n
let before = begin - 2n
let settled = begin - 5n
let first = begin + 2n
let vdiff = v(outp) - v(outn)
let vpad = v(padp) - v(padn)
wrdata eye.txt vdiff
wrdata pad.txt vpad
let vterm = v(tp) - v(tn)
let legs = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4))/v(vdd)
wrdata term.txt vterm legs
meas tran c0 find v(code0) at=$&before
meas tran e0 find v(code0) at=$&last
meas tran c1 find v(code1) at=$&before
meas tran e1 find v(code1) at=$&last
meas tran c2 find v(code2) at=$&before
meas tran e2 find v(code2) at=$&last
meas tran c3 find v(code3) at=$&before
meas tran e3 find v(code3) at=$&last
meas tran c4 find v(code4) at=$&before
meas tran e4 find v(code4) at=$&last
meas tran done_at find v(done) at=$&before
meas tran supply avg i(vdd) from=$&settled to=$&last
meas tran pad_pp pp vpad from=$&first to=$&last
meas tran rail find v(vdd) at=$&before
let code = (c0 + 2*c1 + 4*c2 + 8*c3 + 16*c4)/rail
let code_end = (e0 + 2*e1 + 4*e2 + 8*e3 + 16*e4)/rail
let idd_ma = -1000*supply
let done_level = done_at/rail
let pad_ppd_mv = 1000*pad_pp
print code code_end done_level idd_ma pad_ppd_mv
rusage time accept
.endc
