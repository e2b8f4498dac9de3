.subckt stoic_front padp padn outp outn tp tn ibias en vdd vss
xcoilp padp ctp tp vss stoic_tcoil
xcoiln padn ctn tn vss stoic_tcoil
xesdp ctp vdd vss stoic_esd
xesdn ctn vdd vss stoic_esd
xgain ctp ctn outp outn ibias en vdd vss stoic_cml
.ends stoic_front

.subckt stoic_legdrv code4 code3 code2 code1 code0 gb4 gb3 gb2 gb1 gb0 vdd vss
* A buffer and a final stage a bit, about 0.12 pF of bus per unit of drive, so the
* five gates cross mid-supply within about 0.1 ns of each other at tt. clkinv cells,
* since their rise and fall match.
xpre4 code4 vss vss vdd vdd pre4 sky130_fd_sc_hd__buf_8
xdrv4a pre4 vss vss vdd vdd gb4 sky130_fd_sc_hd__clkinv_16
xdrv4b pre4 vss vss vdd vdd gb4 sky130_fd_sc_hd__clkinv_16
xdrv4c pre4 vss vss vdd vdd gb4 sky130_fd_sc_hd__clkinv_16
xdrv4d pre4 vss vss vdd vdd gb4 sky130_fd_sc_hd__clkinv_16
xpre3 code3 vss vss vdd vdd pre3 sky130_fd_sc_hd__buf_4
xdrv3a pre3 vss vss vdd vdd gb3 sky130_fd_sc_hd__clkinv_16
xdrv3b pre3 vss vss vdd vdd gb3 sky130_fd_sc_hd__clkinv_16
xpre2 code2 vss vss vdd vdd pre2 sky130_fd_sc_hd__buf_2
xdrv2a pre2 vss vss vdd vdd gb2 sky130_fd_sc_hd__clkinv_8
xdrv2b pre2 vss vss vdd vdd gb2 sky130_fd_sc_hd__clkinv_8
xpre1 code1 vss vss vdd vdd pre1 sky130_fd_sc_hd__buf_1
xdrv1a pre1 vss vss vdd vdd gb1 sky130_fd_sc_hd__clkinv_4
xdrv1b pre1 vss vss vdd vdd gb1 sky130_fd_sc_hd__clkinv_4
xpre0 code0 vss vss vdd vdd pre0 sky130_fd_sc_hd__buf_1
xdrv0a pre0 vss vss vdd vdd gb0 sky130_fd_sc_hd__clkinv_2
xdrv0b pre0 vss vss vdd vdd gb0 sky130_fd_sc_hd__clkinv_2
.ends stoic_legdrv

.subckt stoic_cal tp tn rep ext vtap vdd vss cal_clk cmp_en cmp
+ rcode4 rcode3 rcode2 rcode1 rcode0 code4 code3 code2 code1 code0
xterm tp tn rep vtap vdd vss gb4 gb3 gb2 gb1 gb0 rb4 rb3 rb2 rb1 rb0 stoic_term

* comparator with both input networks; a clamp pair on each input
xesdext ext vdd vss stoic_esd
xesdrep rep vdd vss stoic_esd
xcomp ext rep cmpclk cmp cmpb vdd vss stoic_comp

xlegdrv code4 code3 code2 code1 code0 gb4 gb3 gb2 gb1 gb0 vdd vss stoic_legdrv

* replica's gate drivers, about 0.06 pF of bus per unit of drive
xrdrv4 rcode4 vss vss vdd vdd rb4 sky130_fd_sc_hd__clkinv_8
xrdrv3 rcode3 vss vss vdd vdd rb3 sky130_fd_sc_hd__clkinv_4
xrdrv2 rcode2 vss vss vdd vdd rb2 sky130_fd_sc_hd__clkinv_2
xrdrv1 rcode1 vss vss vdd vdd rb1 sky130_fd_sc_hd__clkinv_1
xrdrv0 rcode0 vss vss vdd vdd rb0 sky130_fd_sc_hd__clkinv_1

* comparator clock, low half of cal_clk
xclk cal_clk cmp_en vss vss vdd vdd cmpclk sky130_fd_sc_hd__nor2b_1
.ends stoic_cal

.subckt stoic_rx_core padp padn outp outn vdd vss vtap ibias en rep ext cal_clk cmp_en cmp
+ rcode4 rcode3 rcode2 rcode1 rcode0 code4 code3 code2 code1 code0 tp tn
xfront padp padn outp outn tp tn ibias en vdd vss stoic_front
xcal tp tn rep ext vtap vdd vss cal_clk cmp_en cmp rcode4 rcode3 rcode2 rcode1 rcode0
+ code4 code3 code2 code1 code0 stoic_cal
.ends stoic_rx_core

.subckt stoic_trim tp tn rep ext vtap vdd vss cal_clk rst_n en track done cal_on
+ rcode4 rcode3 rcode2 rcode1 rcode0 code4 code3 code2 code1 code0
xcal tp tn rep ext vtap vdd vss cal_clk cmp_en cmp rcode4 rcode3 rcode2 rcode1 rcode0
+ code4 code3 code2 code1 code0 stoic_cal

* trim search
* bridge thresholds sit inside the 1.62 V rail; every delay is set, since XSPICE defaults to 1 ns
* the search's outputs arrive at the logic's 3 ns output budget, which the flow holds the routed logic to
.model sar d_cosim(simulation="$ROOT/build/cosim/stoic_sar_cosim.so" delay=3n)
.model to_logic adc_bridge(in_low=0.6 in_high=1.0 rise_delay=20p fall_delay=20p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
abridge_in [track en cmp rst_n cal_clk] [track_d en_d cmp_d rst_n_d clk_d] to_logic
asar [track_d en_d cmp_d rst_n_d clk_d]
+ [cal_on_d cmp_en_d done_d rcode4_d rcode3_d rcode2_d rcode1_d rcode0_d code4_d code3_d code2_d code1_d code0_d] sar
abridge_out [cal_on_d cmp_en_d done_d rcode4_d rcode3_d rcode2_d rcode1_d rcode0_d code4_d code3_d code2_d code1_d code0_d]
+ [cal_on cmp_en done rcode4 rcode3 rcode2 rcode1 rcode0 code4 code3 code2 code1 code0] to_analog
.ends stoic_trim

.subckt stoic_rx padp padn outp outn vdd vss vtap ibias rep ext cal_clk rst_n en track done cal_on
+ code4 code3 code2 code1 code0 tp tn
xfront padp padn outp outn tp tn ibias en vdd vss stoic_front
xtrim tp tn rep ext vtap vdd vss cal_clk rst_n en track done cal_on rcode4 rcode3 rcode2 rcode1 rcode0
+ code4 code3 code2 code1 code0 stoic_trim
.ends stoic_rx
