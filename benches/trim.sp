STOIC power-up trim, loop closed on transistors

.include ../spice/stoic_rx.spice
.include rx_bench.inc
.include rx_cal.inc
.include rx_idle.inc
.param vdd=1.8 vload=1.8

* bond pads
cpadp padp 0 50f
cpadn padn 0 50f

* differential test current
itest tn tp 100u

xdut padp padn outp outn vdd 0 vtap ibias rep ext cal_clk rst_n en track done cal_on code4 code3 code2 code1 code0 tp tn stoic_rx
xload outp outn loadp loadn ibias_load vload vload 0 stoic_cml

* the step may grow to 250 ps between the clock's and the logic's breakpoints; at tt
* that left the code, the termination and settle_mv as at 50 ps and took 55 s, not 132 s
.tran 50p 280n 0 250p
.meas tran untrimmed_ohm find par('(v(tp)-v(tn))/100u') at=48n
.meas tran term_ohm find par('(v(tp)-v(tn))/100u') at=275n
.meas tran code find par('(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4))/v(vdd)') at=275n
.meas tran done_level find par('v(done)/v(vdd)') at=275n
.meas tran replica_ohm find par('(v(vtap)-v(rep))/1m') at=275n
.meas tran replica_error_pct param='100*(replica_ohm/(4*term_ohm)-1)'

* search waveforms for the datasheet. The block ends in quit, because batch
* mode would otherwise run the .tran a second time after it.
.control
set wr_singlescale
set wr_vecnames
run
* the trials are on the replica's code, inside stoic_rx
let search_code = (v(xdut.rcode0)+2*v(xdut.rcode1)+4*v(xdut.rcode2)+8*v(xdut.rcode3)+16*v(xdut.rcode4))/v(vdd)
wrdata trim.txt search_code v(ext) v(rep)

* comparator input, rep less ext, over each of the five evaluations: from the
* comparator clock's rise at 10% of the supply, before its tail conducts and
* kicks the inputs, to the start of its fall at 90%, just before the reset;
* the clock's kicks move ext and rep alike, so the difference is what the
* decision sees
let input = v(rep) - v(ext)
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let settle = 0
let decision = 1
while decision le 5
  let tdecision = -1
  let tend = -1
  meas tran tdecision when v(xdut.xtrim.xcal.cmpclk)=$&low rise=$&decision
  meas tran tend when v(xdut.xtrim.xcal.cmpclk)=$&high fall=$&decision
  if tdecision lt 0 or tend lt tdecision
    echo "error: no comparator clock edges for decision $&decision"
    quit 1
  end
  let start = 1e3
  let stop = 1e3
  meas tran start find input at=$&tdecision
  meas tran stop find input at=$&tend
  if abs(start) ge 1e3 or abs(stop) ge 1e3
    echo "error: no comparator input at decision $&decision"
    quit 1
  end
  if abs(stop - start) gt settle
    let settle = abs(stop - start)
  end
  let decision = decision + 1
end
let settle_mv = 1000*settle
echo "settle_mv = $&settle_mv"
quit
.endc
.end
