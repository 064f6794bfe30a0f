# Fogtick: build, simulate and test
SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/fogtick.toml
CORNER ?= tt

.PHONY: all sim test own-tests signoff pending review plots clean

all: build/fogtick_cosim.so build/fogtick_ctrl_cells.spice

include rtl/rtl.mk

# main job: calibration at the typical corner
sim: all
	$(SIGNOFF) sim $(CONFIG) calibrate --corner $(CORNER)

test: all
	$(MAKE) own-tests
	$(MAKE) signoff
	$(MAKE) pending

# own tests: bench figure arithmetic and the logic testbench
own-tests: ctrl-test
	tclsh tests/test_figures.tcl

signoff: all
	set -o pipefail; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# design-review benches; they gate nothing
REVIEW_BENCHES := trim comparator_mode bias_dc reset_holds supply_core
review: all
	for bench in $(REVIEW_BENCHES); do \
	  for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner; done; \
	done

# datasheet figure from a simulation at tt; needs gnuplot
plots: all
	$(SIGNOFF) sim $(CONFIG) waves --corner tt --out build/plots > build/plots.log
	cat build/plots.log
	start=$$(sed -n 's/.*window_start_s=\([0-9.e+-]*\).*/\1/p' build/plots.log); \
	end=$$(sed -n 's/.*window_end_s=\([0-9.e+-]*\).*/\1/p' build/plots.log); \
	test -n "$$start" && test -n "$$end" && \
	gnuplot -e "data='build/plots/spec/waves/tt/waves.txt'; t0=$$start; t1=$$end; out='doc/plots/waves_tt.png'" scripts/plot_waves.gp

clean:
	rm -rf build spec
