COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/stoic_sar_cosim.so
COSIM_WORK := $(COSIM_DIR)/verilator
COSIM_SOURCES := rtl/stoic_sar_cosim.sv rtl/stoic_sar.sv

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen takes its output name from a .v source and writes a bare .so for
# .sv sources, so the library is renamed here. It also exits 0 when Verilator
# fails, which the mv catches. --x-initial-edge puts the flops in reset at
# time zero when the bench starts with rst_n low.
$(COSIM_LIB): $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice vlnggen -- --top-module stoic_sar_cosim \
		--x-initial-edge $(abspath $(COSIM_SOURCES)) </dev/null
	mv $(COSIM_WORK)/.so $@
