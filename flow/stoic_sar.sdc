create_clock -name cal_clk -period 20 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# boundary
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
# code[4]'s buf_8 pre-driver (7 fF) and its wiring, the largest load
set_load 0.02 [all_outputs]
# the trim bench drives the gate drivers with 50 ps edges, so slow ones would add delay it never saw
set_max_transition 0.3 [all_outputs]

# cmp changes only once the comparator has decided, 0.9 to 1.9 ns after the falling edge
set_input_delay -clock cal_clk -max 12.5 [get_ports cmp]
set_input_delay -clock cal_clk -min 10.5 [get_ports cmp]

# the first edge after rst_n rises changes only cmp_en (cal_on with en low) and the track synchroniser, so a release on either side of an edge delays the search by one cycle
set_false_path -from [get_ports rst_n]

# track passes two flip-flops before its edge is taken
set_false_path -from [get_ports track]

# en is taken on the first edge that sees it, so the system must change it in step with cal_clk, within half a cycle
set_input_delay -clock cal_clk -max 10 [get_ports en]
set_input_delay -clock cal_clk -min 0 [get_ports en]

# outputs are due 3 ns after the rising edge: with the search's outputs 3 ns late, the trim bench finds the same code at ss_cold
set_output_delay -clock cal_clk -max 17 [all_outputs]
set_output_delay -clock cal_clk -min 0 [all_outputs]
