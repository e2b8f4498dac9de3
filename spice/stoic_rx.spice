.subckt stoic_rx_core padp padn outp outn vdd vss vtap ibias rep ext cal_clk cmp_en cmp code4 code3 code2 code1 code0 tp tn

* input network
xcoilp padp ctp tp vss stoic_tcoil
xcoiln padn ctn tn vss stoic_tcoil
xesdp ctp vdd vss stoic_esd
xesdn ctn vdd vss stoic_esd
xterm tp tn rep vtap vdd vss gb4 gb3 gb2 gb1 gb0 stoic_term
xgain ctp ctn outp outn ibias vdd vss stoic_cml

* comparator input networks
* the MIM on rep matches the ext pin, so a kick stays common mode
xesdext ext vdd vss stoic_esd
xesdrep rep vdd vss stoic_esd
xpinrep rep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrext ext cmpp vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrrep rep cmpn vss sky130_fd_pr__res_high_po_5p73 l=2.25

xcomp cmpp cmpn cmpclk cmp cmpb vdd vss stoic_comp

* switch gate drivers
* bits 4 and 3 drive about 11 and 5.5 pF of switch gate
xdrv4 code4 vss vss vdd vdd gb4 sky130_fd_sc_hd__inv_16
xdrv3 code3 vss vss vdd vdd gb3 sky130_fd_sc_hd__inv_16
xdrv2 code2 vss vss vdd vdd gb2 sky130_fd_sc_hd__inv_8
xdrv1 code1 vss vss vdd vdd gb1 sky130_fd_sc_hd__inv_4
xdrv0 code0 vss vss vdd vdd gb0 sky130_fd_sc_hd__inv_4

* comparator clock, low half of cal_clk
xclk cal_clk cmp_en vss vss vdd vdd cmpclk sky130_fd_sc_hd__nor2b_1

.ends stoic_rx_core

.subckt stoic_rx padp padn outp outn vdd vss vtap ibias rep ext cal_clk rst_n done code4 code3 code2 code1 code0 tp tn
xcore padp padn outp outn vdd vss vtap ibias rep ext cal_clk cmp_en cmp code4 code3 code2 code1 code0 tp tn stoic_rx_core

* trim search
* bridge thresholds sit inside the 1.62 V rail; every delay is set, since XSPICE defaults to 1 ns
* the search's outputs arrive as late as the routed logic's at every corner: 2.265 ns
* after the clock edge at the slow corner, the flow bench's output_delay_ns
.model sar d_cosim(simulation="$ROOT/build/cosim/stoic_sar_cosim.so" delay=2.27n)
.model to_logic adc_bridge(in_low=0.6 in_high=1.0 rise_delay=20p fall_delay=20p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
abridge_in [cmp rst_n cal_clk] [cmp_d rst_n_d clk_d] to_logic
asar [cmp_d rst_n_d clk_d] [cmp_en_d done_d code4_d code3_d code2_d code1_d code0_d] sar
abridge_out [cmp_en_d done_d code4_d code3_d code2_d code1_d code0_d]
+ [cmp_en done code4 code3 code2 code1 code0] to_analog
.ends stoic_rx
