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

own-tests: logic-tb

signoff: all
	set -o pipefail; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# design-review benches; they gate nothing
REVIEW_BENCHES := trim comparator_mode bias_dc reset
review: all
	for bench in $(REVIEW_BENCHES); do \
	  for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner; done; \
	done

clean:
	rm -rf build spec
