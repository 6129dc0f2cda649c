LOGIC_MK := $(lastword $(MAKEFILE_LIST))
LOGIC_RTL := rtl/realock_ctrl.sv rtl/realock_regs.sv rtl/realock_sequencer.sv \
             rtl/realock_div_counter.sv rtl/realock_count_sync.sv rtl/realock_tracking.sv
LOGIC_COSIM_TOP := rtl/realock_cosim.sv
LOGIC_BUILD := build/logic
LOGIC_COSIM_LIB := $(LOGIC_BUILD)/realock_cosim.so
LOGIC_TB := tests/logic/realock_ctrl_tb.sv

.PHONY: logic-cosim logic-test logic-clean

logic-cosim: $(LOGIC_COSIM_LIB)

# COSIMULATION LIBRARY
# vlnggen names its output after the first .v argument, so the wrapper is
# linked in under that extension. Verilator reads it as SystemVerilog anyway.
# The cosimulation starts with rst_n already low, and Verilator would see no
# reset edge without --x-initial-edge, leaving the registers at zero.
$(LOGIC_COSIM_LIB): $(LOGIC_COSIM_TOP) $(LOGIC_RTL) $(LOGIC_MK)
	rm -rf $(LOGIC_BUILD)/realock_cosim_obj_dir $(LOGIC_BUILD)/realock_cosim.v $@
	mkdir -p $(LOGIC_BUILD)
	ln -s $(abspath $(LOGIC_COSIM_TOP)) $(LOGIC_BUILD)/realock_cosim.v
	cd $(LOGIC_BUILD) && ngspice vlnggen -- --x-initial-edge --top-module realock_cosim \
	  realock_cosim.v $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $@ || (cat $(LOGIC_BUILD)/vlnggen.log; exit 1)

# ICARUS TEST
logic-test: $(LOGIC_TB) $(LOGIC_RTL)
	sh tests/logic/run.sh $(LOGIC_BUILD)/test

logic-clean:
	rm -rf $(LOGIC_BUILD)
