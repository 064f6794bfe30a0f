# Fogtick

Fogtick is a 32.768 kHz on-chip RC wake-up timer for SKY130. At every power-up it trims itself against the radio's 1.048576 MHz reference, then runs alone. Two MIM ramp capacitors are charged in turn by I_ref = V_ref/R, and each half period ends when a ramp reaches a threshold that its own comparator sampled during the previous half period. The comparator's delay and offset therefore drop out, and the period is 2·R·C·V_thr/V_ref. R is a 7-bit trimmed poly resistor, and V_thr/V_ref falls with temperature to cancel the resistor's rise.

```
 ref_clk ──────────────────────────────┐
 rst_n, trim_load, trim_in[6:0] ─────┐ │
                              ┌──────┴─┴──────────────┐ trim[6:0]  ┌─────────────┐
                              │ fogtick_ctrl (SV)     ├───────────▶│ fogtick_trim│ 7-bit R
                              │ phase control + search│            └──────┬──────┘
                              └──┬────────────▲───────┘                   │ rt
               switch controls   │            │ c1, c2, done1, done2┌─────┴──────────┐
                 ┌───────────────▼────────────┴──────────┐          │ fogtick_bias   │ V_ref, V_thr,
                 │ fogtick_core (analog, SPICE)          │◀─────────┤ + start-up     │ mirrored currents
                 │ 2 × fogtick_sampler, 2 × comparator,  │          └────────────────┘
                 │ fogtick_ramp, fogtick_capacitors,     │
                 │ kit drivers and receivers             │
                 └───────────────────────────────────────┘──▶ clk_out, cal_done, cal_err
```

## Results

The table below is written by scripts/results_table.tcl from the spec/values.csv of one sign-off run, which it names. In every whole-circuit bench the comparator, the samplers, the ramp switches and the capacitor array are simulated from their extracted layout (capacitance only), and the bias, the trim resistor and the kit's logic cells from their SPICE netlists. The sign-off labels a figure schematic whenever any block of its run is a schematic, so these figures carry that label although the four drawn leaves in them are extracted. The model row compares the real-number model with such whole-circuit runs.

<!-- results table: written by scripts/results_table.tcl -->
Figures from the signoff run inside .ci/run on a fresh clone of commit 562026a with an empty HOME (2026-12-23, 51 min 4 s on 8 cores, verdict SIGNOFF OPEN).

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| cal_accuracy_typ | ±1.0 % | 0.0003 |  |  | schematic |
| cal_accuracy | ±1.0 % | 0.0003 | 0.2396 | 0.3319 | schematic |
| cal_time | at most 6.0 ms | 4.5834 | 4.8724 | 4.5739 | schematic |
| drift | ±1.5 % | 0.1153 | 0.1205 | 0.2038 | schematic |
| drift_mismatch | ±1.5 % | 0.0241 to 0.2229 (10 samples) |  |  | schematic |
| drift_stretch (stretch) | ±0.75 % | 0.1153 | 0.1205 | 0.2038 | schematic |
| line_sensitivity | at most 1.5 %/V | 0.4707 |  |  | schematic |
| comparator_bias | ±0.5 % | -0.0278 |  |  | schematic |
| supply_current | at most 1.8 uA | 0.947182 |  |  | schematic |
| bias_startup | at most 200 us | 34.784711327 | 41.878297109 | 31.85 | schematic |
| bias_stability | at least 45 deg | 71.778095454 | 72.502850932 | 71.641879942 | schematic |
| model_agreement | at most 1.0 % | no figure |  |  |  |
| logic_bench | at most 0 | no figure |  |  |  |
| logic_reset | at most 0 | no figure |  |  |  |
| flow_routing | at most 0 | no figure |  |  |  |
| flow_setup_slack | at least 0 ns | no figure |  |  |  |
| flow_hold_slack | at least 0 ns | no figure |  |  |  |
<!-- end of results table -->

The rows model_agreement, logic_bench, logic_reset and flow_* had no bench in that run.

The supply row is measured with the control logic as kit cells on transistors beside the analog core, at tt with a stored code, averaged over the clock period that follows the first rising clock edge. Every open item is listed with its reason in signoff/pending. The crossings of the specification's ranges are recorded in doc/crossings.md, the datasheet is doc/datasheet.md, and the design review and the failures met while building the design are in doc/design_review.rst and doc/design_notes.md.

![Side 1 over two periods at tt](doc/plots/waves_tt.png)

The figure shows side 1 over two periods at tt. It was made by `make plots` from the sources of commit 18b9b0c, with benches/review/waves.sp run through signoff sim on the extracted leaves and drawn by scripts/plot_waves.gp. The ramp rises from 0 V and ends at V_thr. The hold node is precharged above V_thr, discharged until the comparator rises, and then held as V_comp for the next ramp.

![Capacitor array](doc/plots/layout_capacitors.png)

![Comparator](doc/plots/layout_comparator.png)

The capacitor array (about 130 by 90 um) and one comparator (about 47 by 21 um), drawn by layout/fogtick_capacitors.tcl and layout/fogtick_comparator.tcl and made into pictures by `make layout-plot` (scripts/plot_layout.py) from the sources of commit 18b9b0c. The array places ramp1, ramp2, cn2 and cn1 over cn1, cn2, ramp2 and ramp1, so every capacitor's centroid is at the centre, with one m4 track per capacitor between vss shields in the middle channel.

## Use

Two commands do all the work. Both build the control logic first (Verilator model for d_cosim, and the gate-level view on sky130_fd_sc_hd).

| Command | What it does |
|---|---|
| `make sim` | calibration at the typical corner, printing the final code, frequency error and calibration time |
| `make test` | our own tests, then `signoff run` on every configuration in signoff/, then the open items in signoff/pending |

The other targets gate nothing and record what they find:

| Command | What it does |
|---|---|
| `make review` | the design-review benches (trim, comparator_mode, compensation, bias_dc, reset_holds, resistor_tc, jitter, supply_core, supply_steps) at tt, ss_cold and ff_hot |
| `make crossings` | each block's shortest bench and calibrate at the four crossings of signoff/crossings/fogtick.toml (best with -j4) |
| `make model-sweep` | every code over 1.4 to 1.95 V and 0 to 70 C at the three corners with the real-number model, and the datasheet's model curves |
| `make datasheet-plots` | the datasheet's curves of frequency against temperature and supply, start-up and supply current, from transistor simulations |
| `make supply-tight` | the supply bench at tighter step control, for comparison (about 90 minutes) |
| `make layout` | the four drawn leaves into build/layout with Magic (`make test` does it too) |
| `make plots`, `make layout-plot` | the waveform figure (gnuplot with pngcairo, Debian's gnuplot-nox) and the layout figures (the klayout module of $PYTHON_EXE) |

The README's and the datasheet's results tables are rewritten from a finished run by `tclsh scripts/results_table.tcl signoff/fogtick.limits.toml spec/values.csv "RUN" FILE`, where RUN names the run.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 (with d_cosim), Verilator, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts in $FLOW_HOME, Magic and tclsh. The SKY130 kit is expected under `$PDK_ROOT/sky130A`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| analog/ | one SPICE subcircuit per block, and fogtick_core, the level that wires them |
| layout/ | Magic Tcl scripts of the four drawn leaves and their make rule |
| rtl/ | fogtick_ctrl and its d_cosim wrapper, SystemVerilog, with its testbenches in rtl/tb |
| model/ | the real-number model of the oscillator, its benches and fitting scripts |
| flow/ | the stock OpenROAD flow on fogtick_ctrl: configuration, constraints and the script that runs it |
| benches/ | ngspice decks named after the figures they print, shared pins and logic views |
| benches/review/ | design-review benches |
| benches/leaf/ | benches of the drawn leaves' own rows |
| scripts/ | Tcl: bench figures, gate-level SPICE writer and delayed netlist, logic bench and reset test, results table; gnuplot and Python plot scripts |
| tests/ | our own tests and their inputs, and the planted faults (tests/faults) |
| signoff/ | sign-off configurations (the whole IP and each drawn leaf), the locked limits, open items, the crossing corners |
| doc/ | datasheet, design review table, design notes, crossings, figures |
