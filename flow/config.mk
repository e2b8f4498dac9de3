export DESIGN_NAME = stoic_sar
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/stoic_sar.sv
export SDC_FILE = $(PROJECT_DIR)/flow/stoic_sar.sdc

# timing corners
# ss at -40 C is the slower of the kit's two 1.60 V libraries for this logic
# (0.67 ns of setup slack against 0.93 ns at 100 C on the routed design), and
# ff at -40 C and 1.95 V is its fastest.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

# port buffers
# buffer_ports picks clkdlybuf4s15_1, a delay cell, which can't drive the
# gate drivers' load within the outputs' slew limit.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# worst slack at each corner
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl
