STOIC termination and replica against code

.param vdd=1.8 code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vdd vdd 0 {vdd}
vtap vtap 0 1.1

* active-low gates, driven as the kit inverters drive them
vg4 gb4 0 {vdd*(1-b4)}
vg3 gb3 0 {vdd*(1-b3)}
vg2 gb2 0 {vdd*(1-b2)}
vg1 gb1 0 {vdd*(1-b1)}
vg0 gb0 0 {vdd*(1-b0)}

* replica gates at the same code
vr4 rb4 0 {vdd*(1-b4)}
vr3 rb3 0 {vdd*(1-b3)}
vr2 rb2 0 {vdd*(1-b2)}
vr1 rb1 0 {vdd*(1-b1)}
vr0 rb0 0 {vdd*(1-b0)}

* differential test current, with a 5 GHz part for the capacitance
itest tn tp dc 10u ac 1m
xterm tp tn rep vtap vdd 0 gb4 gb3 gb2 gb1 gb0 rb4 rb3 rb2 rb1 rb0 stoic_term
ical rep 0 1m
rext vtap ext 400
iext ext 0 1m

.control
let count = 0
set sweep = 0
let error = 100
let sweep_ohm = 0
while count < 32
  alterparam code = $&count
  reset
  op
  let ohm = (v(tp) - v(tn))/10u
  let replica = (1.1 - v(rep))/1m
  echo "code $&count: $&ohm ohm differential, replica $&replica ohm"
  if replica > 400
    set sweep = $&count
    let sweep_ohm = ohm
    let error = 100*(replica/(4*ohm) - 1)
  end
  if count = 0
    ac lin 1 5g 5g
    let term_c0_ff = 1e15*imag(1m/(v(tp)-v(tn)))/(2*pi*5e9)
    let term_r0_5g = real((v(tp)-v(tn))/1m)
    echo "term_c0_ff = $&term_c0_ff"
    echo "term_r0_5g = $&term_r0_5g"
  end
  if count = 31
    ac lin 1 5g 5g
    let term_c31_ff = 1e15*imag(1m/(v(tp)-v(tn)))/(2*pi*5e9)
    let term_r31_5g = real((v(tp)-v(tn))/1m)
    echo "term_c31_ff = $&term_c31_ff"
    echo "term_r31_5g = $&term_r31_5g"
  end
  let count = count + 1
end
echo "sweep_code = $sweep"
echo "sweep_ohm = $&sweep_ohm"
echo "replica_error_pct = $&error"
.endc
.end
