STOIC differential input impedance and return loss at the pads, front end and termination at the trimmed code

.include ../../spice/stoic_rx.spice
.param vdd=1.8 vload=1.8 code=-1
.param b4={floor(max(code, 0)/16)} b3={floor(max(code, 0)/8)-2*floor(max(code, 0)/16)}
.param b2={floor(max(code, 0)/4)-2*floor(max(code, 0)/8)} b1={floor(max(code, 0)/2)-2*floor(max(code, 0)/4)}
.param b0={max(code, 0)-2*floor(max(code, 0)/2)}
vdd vdd 0 {vdd}
vtap vtap 0 1.1
vload vload 0 {vload}
ven en 0 {vdd}

* code and temperature, read back to pick the corner's code
vcode code_set 0 {code}
bcelsius celsius 0 v=temper

* active-low gates of the legs and the replica, one set of sources for both
vg4 gb4 0 {vdd*(1-b4)}
vg3 gb3 0 {vdd*(1-b3)}
vg2 gb2 0 {vdd*(1-b2)}
vg1 gb1 0 {vdd*(1-b1)}
vg0 gb0 0 {vdd*(1-b0)}

* impedance: the pads driven by a differential test current
* Every copy of the gain stage gets its own 100 uA, since copies sharing one bias pin split it.
itest padn padp dc 0 ac 1
ibias vdd ibias 100u
ibias_load vload ibias_load 100u
cpadp padp 0 50f
cpadn padn 0 50f
xfront padp padn outp outn tp tn ibias en vdd 0 stoic_front
xterm tp tn rep vtap vdd 0 gb4 gb3 gb2 gb1 gb0 gb4 gb3 gb2 gb1 gb0 stoic_term
xesdrep rep vdd 0 stoic_esd
xpinrep rep 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xload outp outn loadp loadn ibias_load vload vload 0 stoic_cml

* return loss: a copy driven in antiphase from the ac bench's 50 ohm ports
vsp port_srcp 0 dc 1.1 ac 1
rsp port_srcp port_p 50
vip port_p port_padp 0
vsn port_srcn 0 dc 1.1 ac 1 180
rsn port_srcn port_n 50
vin port_n port_padn 0
cport_padp port_padp 0 50f
cport_padn port_padn 0 50f
iport_bias vdd port_ibias 100u
iport_bias_load vload port_ibias_load 100u
xport_front port_padp port_padn port_outp port_outn port_tp port_tn port_ibias en vdd 0 stoic_front
xport_term port_tp port_tn port_rep vtap vdd 0 gb4 gb3 gb2 gb1 gb0 gb4 gb3 gb2 gb1 gb0 stoic_term
xport_esdrep port_rep vdd 0 stoic_esd
xport_pinrep port_rep 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xport_load port_outp port_outn port_loadp port_loadn port_ibias_load vload vload 0 stoic_cml

* termination alone, at its tp and tn ends
iterm alone_tn alone_tp dc 0 ac 1
xalone_term alone_tp alone_tn alone_rep vtap vdd 0 gb4 gb3 gb2 gb1 gb0 gb4 gb3 gb2 gb1 gb0 stoic_term
xalone_esdrep alone_rep vdd 0 stoic_esd
xalone_pinrep alone_rep 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
set wr_singlescale
set wr_vecnames

* the trim's code at each corner unless code is set: ss at 1.62 V, ff at 1.98 V, hot above 50 C
op
let trim = v(code_set)
if trim lt 0
  let hot = v(celsius) gt 50
  let trim = 15
  if v(vdd) lt 1.7
    let trim = 21 + 4*hot
  end
  if v(vdd) gt 1.9
    let trim = 7 + 4*hot
  end
end
set trim = $&trim
alterparam code = $trim
reset

* 50 MHz steps, so 50 MHz, 1, 3 and 5 GHz are the points 0, 19, 59 and 99
ac lin 200 50meg 10g
if length(frequency) ne 200
  echo "no ac run"
  quit 1
end
if abs(frequency[19]/1g - 1) gt 1e-9 or abs(frequency[59]/3g - 1) gt 1e-9 or abs(frequency[99]/5g - 1) gt 1e-9
  echo "the grid misses 1, 3 or 5 GHz"
  quit 1
end

let zdd = v(padp) - v(padn)
let sdd11 = ((v(port_padp) - v(port_padn)) - 50*(i(vip) - i(vin)))/2
let term = v(alone_tp) - v(alone_tn)
wrdata zdd.txt zdd sdd11 term

* worst return loss over 50 MHz to 5 GHz
let return_db = db(sdd11)
let worst = -1000
let worst_index = -1
let index = 0
while index lt 100
  if return_db[index] gt worst
    let worst = return_db[index]
    let worst_index = index
  end
  let index = index + 1
end
if worst_index lt 0
  echo "no worst Sdd11"
  quit 1
end

let code = $trim
let zdd_50m_ohm = real(zdd[0])
let zdd_1g_ohm = real(zdd[19])
let zdd_3g_ohm = real(zdd[59])
let zdd_5g_ohm = real(zdd[99])
let zdd_5g_imag_ohm = imag(zdd[99])
let sdd11_db = worst
let sdd11_ghz = real(frequency[worst_index])/1g
let sdd11_5g_db = return_db[99]
let term_50m_ohm = real(term[0])
let term_5g_ohm = real(term[99])
let term_5g_imag_ohm = imag(term[99])
print code zdd_50m_ohm zdd_1g_ohm zdd_3g_ohm zdd_5g_ohm zdd_5g_imag_ohm
print sdd11_db sdd11_ghz sdd11_5g_db term_50m_ohm term_5g_ohm term_5g_imag_ohm
.endc
.end
