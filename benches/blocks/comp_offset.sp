stoic_comp offset with kickback and decision time

.param vdd=1.8
.param dstart=-10m dend=10m cycles=80 alternate=0

* comparator, loaded by a gate on each output
xdut ext rep clk q qb vdd 0 stoic_comp
xloadq q 0 0 vdd vdd nq sky130_fd_sc_hd__inv_1
xloadqb qb 0 0 vdd vdd nqb sky130_fd_sc_hd__inv_1
vsupply vdd 0 {vdd}

* clock as in the receiver, evaluating while cal_clk is low
vcal cal_clk 0 pulse({vdd} 0 10n 30p 30p 9.97n 20n)
xclock cal_clk vdd 0 0 vdd vdd clk sky130_fd_sc_hd__nor2b_1

* replica and external resistor, 400 ohm each to the tap with a 1 mA sink
vtap tap 0 1.1
vrampp tapp altp pwl(0 {dstart/2} {20n*cycles} {dend/2})
valtp altp tap pulse({-alternate/2} {alternate/2} 20n 1n 1n 19n 40n)
vrampn tap altn pwl(0 {dstart/2} {20n*cycles} {dend/2})
valtn altn tapn pulse({-alternate/2} {alternate/2} 20n 1n 1n 19n 40n)
rext tapp ext 400
rrep tapn rep 400
iext ext 0 1m
irep rep 0 1m

* loads as in stoic_rx: a clamp pair on each input and the ext pin
cpin ext 0 1p
xesdext ext vdd 0 stoic_esd
xesdrep rep vdd 0 stoic_esd

* the default reltol stalls near the trip point once the clamps load both inputs
.option reltol=1e-4
.tran 20p {20n*cycles}

.control
set num_threads=1
save v(q) v(qb) v(clk) v(vdd) v(tapp) v(tapn)
run

* decisions as the search takes them, 0.5 ns before cal_clk rises
linearize v(q) v(vdd) v(tapp) v(tapn)
let half = 0.5*v(vdd)[0]
let step = time[1] - time[0]
let count = floor(time[length(time) - 1]/20n)
let k = 1
let flip = 0
let changes = 0
let before = v(q)[floor(19.5n/step + 0.5)] gt half
while k < count
  let now = v(q)[floor((20n*k + 19.5n)/step + 0.5)] gt half
  if now ne before
    let changes = changes + 1
    if flip = 0
      let flip = k
    end
  end
  let before = now
  let k = k + 1
end
if flip = 0
  echo "error: the decision never flips within the ramp"
  quit 1
end

* offset: the tap difference halfway between the last 0 and the first 1
* sampled 9 ns either side, since linearize misreads points on a breakpoint
let early = floor((20n*flip - 9n)/step + 0.5)
let late = floor((20n*flip + 9n)/step + 0.5)
let middle = 0.5*(v(tapp)[early] - v(tapn)[early] + v(tapp)[late] - v(tapn)[late])
let offset_mv = floor(1e6*middle + 0.5)/1000
echo "offset_mv = $&offset_mv"
echo "decision_changes = $&changes"

* decision time: alternate 1 mV either side of the offset, to 10% of the rail
* each meas starts from a time of -1, which a failed meas leaves in place, so the run stops there
let centre = offset_mv/1000
alterparam dstart = $&centre
alterparam dend = $&centre
alterparam alternate = 2m
alterparam cycles = 6
reset
run
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let worst = 0
let k = 1
while k < 6
  let edge = k + 1
  let tclock = -1
  meas tran tclock when v(clk)=$&half rise=$&edge
  if tclock lt 0
    echo "error: no clock edge $&edge"
    quit 1
  end
  let stop = tclock + 10n
  let tsettle = -1
  if k % 2
    meas tran tsettle when v(qb)=$&low cross=last from=$&tclock to=$&stop
  else
    meas tran tsettle when v(q)=$&low cross=last from=$&tclock to=$&stop
  end
  if tsettle lt tclock
    echo "error: no decision within 10 ns of clock edge $&edge"
    quit 1
  end
  let delay = tsettle - tclock
  if delay gt worst
    let worst = delay
  end
  let k = k + 1
end
let decision_ns = worst*1e9
echo "decision_ns = $&decision_ns"
.endc

.end
