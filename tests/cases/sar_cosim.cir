stoic_sar co-simulation smoke test

.param vdd=1.8

vdd vdd 0 {vdd}

* clock, reset, enable and track request through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 10n 30p 30p 9.97n 20n)
rclk clk_source clk 50
cclk clk 0 10f
vrst rst_source 0 pwl(0 0 45n 0 45.03n {vdd} 245n {vdd} 245.03n 0 285n 0 285.03n {vdd})
rrst rst_source rst_n 50
crst rst_n 0 10f
ven en_source 0 {vdd}
ren en_source en 50
cen en 0 10f
vtrack track_source 0 pwl(0 0 495n 0 495.03n {vdd} 535n {vdd} 535.03n 0
+ 795n 0 795.03n {vdd} 835n {vdd} 835.03n 0)
rtrack track_source track 50
ctrack track 0 10f

* target plus half an lsb: 9 for the first search, 22 for the second, 25 while tracking
vtarget target 0 pwl(0 9.5 260n 9.5 260.03n 22.5 480n 22.5 480.03n 25.5)

* bridges and gates
.model to_logic adc_bridge(in_low=0.6 in_high=1.2 rise_delay=20p fall_delay=20p)
.model decision adc_bridge(in_low=-0.25 in_high=0.25 rise_delay=20p fall_delay=20p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p)
.model and_gate d_and(rise_delay=50p fall_delay=50p input_load=1f)
.model latch d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 data_load=1f clk_load=1f
+ set_load=1f reset_load=1f rise_delay=20p fall_delay=20p)
.model sar d_cosim(simulation="$ROOT/build/cosim/stoic_sar_cosim.so" delay=100p)

* search logic
abridge_in [clk rst_n en track] [clk_d rst_n_d en_d track_d] to_logic
asar [track_d en_d cmp_d rst_n_d clk_d]
+ [cal_on_d cmp_en_d done_d rcode4_d rcode3_d rcode2_d rcode1_d rcode0_d
+ code4_d code3_d code2_d code1_d code0_d] sar
abridge_out [cal_on_d cmp_en_d done_d rcode4_d rcode3_d rcode2_d rcode1_d rcode0_d
+ code4_d code3_d code2_d code1_d code0_d]
+ [cal_on cmp_en done rcode4 rcode3 rcode2 rcode1 rcode0 code4 code3 code2 code1 code0] to_analog

* comparator stand-in on the replica's code, clocked while clk is low and cmp_en is high
bcode code_value 0 v=(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4))/{vdd}
brcode rcode_value 0 v=(v(rcode0) + 2*v(rcode1) + 4*v(rcode2) + 8*v(rcode3) + 16*v(rcode4))/{vdd}
adecide [%vd(target rcode_value)] [keep_d] decision
acomparator_clock [~clk_d cmp_en_d] comparator_clock_d and_gate
acomparator keep_d comparator_clock_d null null cmp_d null latch

* two background searches toward 25: the first leaves the legs at 22, the second steps them to 23
.control
set num_threads=1
tran 100p 1100n

meas tran supply find v(vdd) at=240n
meas tran code_at_first find v(code_value) at=240n
meas tran done_at_first find v(done) at=240n
meas tran code_at_end find v(code_value) at=480n
meas tran done_at_end find v(done) at=480n
meas tran code_at_search find v(code_value) at=780n
meas tran code_at_track find v(code_value) at=1090n
meas tran rcode_at_track find v(rcode_value) at=1090n
meas tran cal_on_searching find v(cal_on) at=560n
meas tran cal_on_at_track find v(cal_on) at=1090n

let first_code = floor(code_at_first + 0.5)
let first_done = floor(done_at_first/supply + 0.5)
let final_code = floor(code_at_end + 0.5)
let final_done = floor(done_at_end/supply + 0.5)
let search_code = floor(code_at_search + 0.5)
let tracked_code = floor(code_at_track + 0.5)
let tracked_rcode = floor(rcode_at_track + 0.5)
let searching_cal_on = floor(cal_on_searching/supply + 0.5)
let tracked_cal_on = floor(cal_on_at_track/supply + 0.5)
echo "code_first = $&first_code"
echo "done_first = $&first_done"
echo "code = $&final_code"
echo "done = $&final_done"
echo "code_one_search = $&search_code"
echo "code_tracked = $&tracked_code"
echo "rcode_tracked = $&tracked_rcode"
echo "cal_on_searching = $&searching_cal_on"
echo "cal_on_tracked = $&tracked_cal_on"
.endc

.end
