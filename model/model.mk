# Model sweep: every code over temperature and supply at tt, ss_cold and ff_hot,
# from the parameter files that the model bench fitted, and the datasheet curves
# Run from the project root: make -f model/model.mk model-sweep

MODEL_SWEEP   := build/model_sweep
MODEL_CORNERS := tt ss_cold ff_hot
IVERILOG      ?= iverilog
VVP           ?= vvp
GNUPLOT       ?= gnuplot

.PHONY: model-sweep

model-sweep: $(foreach c,$(MODEL_CORNERS),$(MODEL_SWEEP)/$(c)_grid.csv $(MODEL_SWEEP)/$(c)_points.csv)
	mkdir -p doc/plots
	$(GNUPLOT) -e "dir='$(MODEL_SWEEP)'; plots='doc/plots'" model/plot_model.gp
	ls -l doc/plots/model_freq_code.png doc/plots/model_freq_temp.png doc/plots/model_freq_supply.png

$(MODEL_SWEEP)/model_grid.vvp: model/fogtick_osc.sv model/model_grid_tb.sv
	mkdir -p $(MODEL_SWEEP)
	$(IVERILOG) -g2012 -o $@ $^

$(MODEL_SWEEP)/%_grid.csv: tests/cases/model_%.params $(MODEL_SWEEP)/model_grid.vvp
	$(VVP) -n $(MODEL_SWEEP)/model_grid.vvp +params=$< +out=$(MODEL_SWEEP)/$*

# transistor points of the same model bench runs
$(MODEL_SWEEP)/%_points.csv: tests/cases/model_%_points.csv
	mkdir -p $(MODEL_SWEEP)
	cp $< $@
