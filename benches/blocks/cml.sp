STOIC gain stage: gain, output pole, input capacitance, tail headroom and power-down current, loaded by its copy

.param vdd=1.8 vload=1.8
vdd vdd 0 {vdd}
ibias vdd ibias 100u
vload vload 0 {vload}
ibias_load vload ibias_load 100u

* stage supply, tail current alone
vtail vdd vdd_stage 0

* differential drive at the tap level, 25 ohm
vcm cm 0 1.1
vsp srcp cm dc 0 ac 0.5
vsn srcn cm dc 0 ac -0.5
rsp srcp inp 25
rsn srcn inn 25

xdut inp inn outp outn ibias vdd_stage vdd_stage 0 stoic_cml
xload outp outn loadp loadn ibias_load vload vload 0 stoic_cml

* a second stage in power-down, en low and ibias off, on its own supply
voff vdd_off 0 {vdd}
ibias_off vdd_off ibias_off 0
xoff cm cm offp offn ibias_off 0 vdd_off 0 stoic_cml

* copy of MT held at the tail's gate and drain voltages
* Devices inside an extracted cell are renumbered, so the saturation voltage is read from this copy.
esense_gate sense_gate 0 ibias 0 1
esense_drain sense_drain 0 xdut.tail 0 1
xsense sense_drain sense_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=480 nf=40
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

.control
op
let cml_idd_ma = -1000*i(vdd)
let tail_ma = 1000*i(vtail)
let tail_v = v(xdut.tail)
let tail_margin_mv = 1000*(tail_v - @m.xsense.msky130_fd_pr__nfet_01v8[vdsat])
let cml_pd_ua = -1e6*i(voff)
print cml_idd_ma tail_ma tail_v tail_margin_mv cml_pd_ua
ac dec 40 10meg 40g
let gain = vdb(outp, outn) - vdb(inp, inn)
meas ac cml_gain_db find gain at=10meg
let corner = cml_gain_db - 3
meas ac cml_pole_hz when gain=corner
let cml_pole_ghz = cml_pole_hz/1e9
let cin = imag(i(vsp)/(v(inp)-v(cm)))/(2*pi*frequency)
meas ac cin_f find cin at=1g
let cml_cin_ff = -cin_f*1e15
print cml_pole_ghz cml_cin_ff
.endc
.end
