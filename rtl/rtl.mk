# fogtick_ctrl: d_cosim model, gate-level SPICE view, logic bench, gate-level and reset runs
# Run from the project root, alone (make -f rtl/rtl.mk) or included by the project Makefile.

ctrl_saved_goal := $(.DEFAULT_GOAL)

CTRL_RTL    := $(sort $(wildcard rtl/fogtick_ctrl*.sv))
CTRL_COSIM  := rtl/fogtick_cosim.sv
CTRL_BUILD  := build
NGSPICE     ?= ngspice
YOSYS       ?= yosys

.PHONY: ctrl ctrl-cosim ctrl-cells ctrl-test ctrl-gate-test ctrl-reset-test

ctrl: ctrl-cosim ctrl-cells ctrl-test

ctrl-cosim: $(CTRL_BUILD)/fogtick_cosim.so
ctrl-cells: $(CTRL_BUILD)/fogtick_ctrl_cells.spice

# vlnggen names the library after the first .v file on its command line, so
# the wrapper is linked in under that name. Verilator reads every file as
# SystemVerilog.
$(CTRL_BUILD)/fogtick_cosim.so: $(CTRL_COSIM) $(CTRL_RTL) rtl/rtl.mk
	rm -rf $(CTRL_BUILD)/cosim
	mkdir -p $(CTRL_BUILD)/cosim
	ln -s $(abspath $(CTRL_COSIM)) $(CTRL_BUILD)/cosim/fogtick_cosim.v
	cd $(CTRL_BUILD)/cosim && $(NGSPICE) vlnggen -- fogtick_cosim.v \
	  $(abspath $(CTRL_RTL)) --top-module fogtick_cosim -Wno-fatal > vlnggen.log 2>&1
	test -f $(CTRL_BUILD)/cosim/fogtick_cosim.so || { tail -20 $(CTRL_BUILD)/cosim/vlnggen.log; false; }
	cp $(CTRL_BUILD)/cosim/fogtick_cosim.so $@.new && mv -f $@.new $@

# abc hangs when TERM is unset or dumb and TMPDIR is long.
$(CTRL_BUILD)/fogtick_ctrl_cells.spice: $(CTRL_RTL) scripts/ctrl_to_spice.tcl rtl/rtl.mk
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l $(CTRL_BUILD)/fogtick_ctrl_cells.log -c scripts/ctrl_to_spice.tcl

# The logic bench runs fogtick_ctrl around the real-number model of the core.
ctrl-test:
	mkdir -p $(CTRL_BUILD)
	tclsh scripts/logic_bench.tcl | tee $(CTRL_BUILD)/fogtick_logic_bench.log
	grep -q '^failures = 0$$' $(CTRL_BUILD)/fogtick_logic_bench.log

# Gate-level run: the monitors' own known answers first, then the delayed
# netlist against the RTL at three delay seeds.
ctrl-gate-test: $(CTRL_BUILD)/fogtick_ctrl_cells.spice
	tclsh tests/test_gate_monitor.tcl
	tclsh scripts/gate_test.tcl

ctrl-reset-test: $(CTRL_BUILD)/fogtick_ctrl_cells.spice
	tclsh scripts/reset_test.tcl | tee $(CTRL_BUILD)/fogtick_ctrl_reset.log
	grep -q '^unknown_outputs = 0$$' $(CTRL_BUILD)/fogtick_ctrl_reset.log

ifneq ($(ctrl_saved_goal),)
.DEFAULT_GOAL := $(ctrl_saved_goal)
endif
