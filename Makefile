# Fogtick: build, simulate and test
SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/fogtick.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all sim test own-tests signoff pending review crossings supply-tight plots datasheet-plots layout-plot clean

all: build/fogtick_cosim.so build/fogtick_ctrl_cells.spice

include rtl/rtl.mk
include layout/layout.mk
include model/model.mk

# main job: calibration at one corner (CORNER=tt by default), with its progress
sim: all layout
	tclsh scripts/sim.tcl $(CONFIG) $(CORNER) build/sim/$(CORNER)

test: all layout
	$(MAKE) own-tests
	$(MAKE) signoff
	$(MAKE) pending

# own tests: gate-level run, bench figures, results table, the logic bench's
# and reset test's readers, the model and its bench's fits; the logic bench,
# reset test and model bench themselves run under signoff
own-tests: ctrl-gate-test
	tclsh tests/test_figures.tcl
	tclsh tests/test_results_table.tcl
	tclsh tests/test_logic_bench.tcl
	tclsh tests/test_reset_test.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_model_bench.tcl
	tclsh tests/test_flow_report.tcl

# The configurations run side by side, because the supply bench of the whole
# circuit is the longest job and the leaves need not wait for it. Each log is
# printed once all have ended; any failed run fails the target.
signoff: all layout
	pids=""; logs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  log=build/signoff-$$(basename $$config .toml).log; logs="$$logs $$log"; \
	  $(SIGNOFF) run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $$logs; do echo "== $$log"; cat $$log; done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# design-review benches; they gate nothing
REVIEW_BENCHES := trim comparator_mode compensation_ends bias_dc reset_holds resistor_tc jitter supply_core supply_steps
review: all layout
	for bench in $(REVIEW_BENCHES); do \
	  for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner; done; \
	done

# the supply bench at tt at tighter step control, for comparison; about 90
# minutes on one thread
supply-tight: all layout
	$(SIGNOFF) sim $(CONFIG) supply_tight --corner tt --out build/supply_tight | tee build/supply_tight.log

# crossings of the ranges, run once outside CI (make -j4 crossings); a run
# that misses or fails is kept in its log and in the summary
CROSSING_CONFIG  := signoff/crossings/fogtick.toml
CROSSING_CORNERS := ss_cold_1v95 ff_hot_1v4 ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := trim startup startup_ramps bias_loop comparator_mode compensation compensation_ends calibrate
CROSSING_LOGS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner).$(bench).log))

crossings: $(CROSSING_LOGS)
	for log in $(CROSSING_LOGS); do head -2 $$log; done | tee build/crossings/summary.txt

build/crossings/%.log: all layout
	mkdir -p build/crossings
	corner=$$(echo $* | cut -d. -f1); bench=$$(echo $* | cut -d. -f2); \
	$(SIGNOFF) sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 0 \
	  --out build/crossings/$* > $@ 2>&1 || echo "$$bench $$corner: signoff sim exited with $$?" >> $@

# datasheet figure from a simulation at tt; needs gnuplot
plots: all layout
	$(SIGNOFF) sim $(CONFIG) waves --corner tt --out build/plots > build/plots.log
	cat build/plots.log
	start=$$(sed -n 's/.*window_start_s=\([0-9.e+-]*\).*/\1/p' build/plots.log); \
	end=$$(sed -n 's/.*window_end_s=\([0-9.e+-]*\).*/\1/p' build/plots.log); \
	test -n "$$start" && test -n "$$end" && \
	gnuplot -e "data='build/plots/spec/waves/tt/waves.txt'; t0=$$start; t1=$$end; out='doc/plots/waves_tt.png'" scripts/plot_waves.gp

# datasheet curves from simulations: frequency against temperature at the
# three corners and against supply at tt, bias start-up at the three corners,
# and the supply current at tt (the supply bench, about 30 minutes); needs gnuplot
DATASHEET := build/datasheet
datasheet-plots: all layout
	mkdir -p $(DATASHEET)
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) drift --corner $$corner --samples 0 --out $(DATASHEET)/drift_$$corner || exit 1; \
	  tclsh scripts/figures.tcl curve drift $(DATASHEET)/drift_$$corner/spec/drift/$$corner/run.log \
	    > $(DATASHEET)/drift_$$corner.dat || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) line --corner tt --out $(DATASHEET)/line_tt
	tclsh scripts/figures.tcl curve line $(DATASHEET)/line_tt/spec/line/tt/run.log > $(DATASHEET)/line_tt.dat
	gnuplot -e "dir='$(DATASHEET)'; out_temp='doc/plots/freq_temp.png'; out_supply='doc/plots/freq_supply.png'" \
	  scripts/plot_drift.gp
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) startup --corner $$corner --out $(DATASHEET)/startup_$$corner || exit 1; \
	done
	gnuplot -e "tt='$(DATASHEET)/startup_tt/spec/startup/tt/startup.txt'; \
	  ss='$(DATASHEET)/startup_ss_cold/spec/startup/ss_cold/startup.txt'; \
	  ff='$(DATASHEET)/startup_ff_hot/spec/startup/ff_hot/startup.txt'; out='doc/plots/startup.png'" \
	  scripts/plot_startup.gp
	$(SIGNOFF) sim $(CONFIG) supply --corner tt --out $(DATASHEET)/supply
	run=$(DATASHEET)/supply/spec/supply/tt; \
	start=$$(sed -n 's/^edge_a *= *\([0-9.eE+-]*\).*/\1/p' $$run/run.log); \
	end=$$(sed -n 's/^edge_b *= *\([0-9.eE+-]*\).*/\1/p' $$run/run.log); \
	test -n "$$start" && test -n "$$end" && \
	gnuplot -e "data='$$run/supply_current.txt'; t0=$$start; t1=$$end; out='doc/plots/supply_current.png'" \
	  scripts/plot_supply_current.gp

# layout figures of the capacitor array and a comparator; needs the klayout module
PYTHON_EXE ?= python3
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	  build/layout/fogtick_capacitors.gds doc/plots/layout_capacitors.png \
	  build/layout/fogtick_comparator.gds doc/plots/layout_comparator.png

clean:
	rm -rf build spec
