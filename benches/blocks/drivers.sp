STOIC gate drivers: the legs' carry step 01111 to 10000 and back, edges at the switches and the termination

.include ../../spice/stoic_rx.spice
.param vdd=1.8 vload=1.8
vdd vdd 0 {vdd}
vtap vtap 0 1.1

* comparator idle, calibration currents on
vclk cal_clk 0 0
vcmp_en cmp_en 0 0
rext vtap ext 400
iext ext 0 1m
irep rep 0 1m

* differential test current
itest tn tp 100u

xcal tp tn rep ext vtap vdd 0 cal_clk cmp_en cmp rcode4 rcode3 rcode2 rcode1 rcode0
+ code4 code3 code2 code1 code0 stoic_cal

* both codes 01111, 10000 from 5 ns, 01111 again from 25 ns, 50 ps edges
vc4 code4 0 pwl(0 0 5n 0 5.05n {vdd} 25n {vdd} 25.05n 0)
vr4 rcode4 0 pwl(0 0 5n 0 5.05n {vdd} 25n {vdd} 25.05n 0)
vc3 code3 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 25n 0 25.05n {vdd})
vr3 rcode3 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 25n 0 25.05n {vdd})
vc2 code2 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 25n 0 25.05n {vdd})
vr2 rcode2 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 25n 0 25.05n {vdd})
vc1 code1 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 25n 0 25.05n {vdd})
vr1 rcode1 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 25n 0 25.05n {vdd})
vc0 code0 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 25n 0 25.05n {vdd})
vr0 rcode0 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 25n 0 25.05n {vdd})

.control
save v(tp) v(tn) v(xcal.gb4) v(xcal.gb3) v(xcal.gb2) v(xcal.gb1) v(xcal.gb0)
+ v(xcal.rb4) v(xcal.rb3) v(xcal.rb2) v(xcal.rb1) v(xcal.rb0) v(vdd)
tran 5p 45n
meas tran rail find v(vdd) at=1n
let half = rail/2

* gate crossings of half the supply, in ns after each code edge; a missing one stops the bench
let up = vector(10)
let down = vector(10)
let index = 0
foreach bus xcal.gb4 xcal.gb3 xcal.gb2 xcal.gb1 xcal.gb0 xcal.rb4 xcal.rb3 xcal.rb2 xcal.rb1 xcal.rb0
  let first = -1
  let second = -1
  meas tran first when v($bus)=$&half cross=1
  meas tran second when v($bus)=$&half cross=2
  if first < 0 or second < 0
    echo "no crossing on $bus"
    quit 1
  end
  let up[index] = 1e9*(first - 5.025n)
  let down[index] = 1e9*(second - 25.025n)
  let index = index + 1
end
print up down

let legs_up = up[0,4]
let legs_down = down[0,4]
let replica_up = up[5,9]
let replica_down = down[5,9]
let legs_spread_up_ps = 1000*(vecmax(legs_up) - vecmin(legs_up))
let legs_spread_down_ps = 1000*(vecmax(legs_down) - vecmin(legs_down))
let replica_spread_up_ps = 1000*(vecmax(replica_up) - vecmin(replica_up))
let replica_spread_down_ps = 1000*(vecmax(replica_down) - vecmin(replica_down))
let legs_delay_ns = vecmax(legs_up)
let replica_delay_ns = vecmax(replica_up)

* termination before, after and during the two steps
let term = (v(tp) - v(tn))/100u
meas tran term_15 find term at=4.5n
meas tran term_16 find term at=20n
meas tran term_max max term from=4.5n to=45n
meas tran term_min min term from=4.5n to=45n
print legs_spread_up_ps legs_spread_down_ps replica_spread_up_ps replica_spread_down_ps legs_delay_ns replica_delay_ns
print term_15 term_16 term_max term_min
.endc
.end
