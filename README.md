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
Figures from the signoff run inside .ci/run on a fresh clone of commit 0c2d173 with an empty HOME (2026-12-25, 58 min 28 s on 8 cores, verdict SIGNOFF PASS).

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| supply_current | at most 1.8 uA | 1.02325 |  |  | schematic |
| cal_accuracy_typ | ±1.0 % | 0.0228 |  |  | schematic |
| cal_accuracy | ±1.0 % | 0.0228 | 0.2664 | -0.1098 | schematic |
| cal_time | at most 6.0 ms | 4.5768 | 4.8667 | 4.5634 | schematic |
| drift | ±1.5 % | 0.1225 | 0.1172 | 0.304 | schematic |
| drift_mismatch | ±1.5 % | 0.0383 to 0.1966 (10 samples) |  |  | schematic |
| drift_stretch (stretch) | ±0.75 % | 0.1225 | 0.1172 | 0.304 | schematic |
| line_sensitivity | at most 1.5 %/V | 0.3754 |  |  | schematic |
| comparator_bias | ±0.5 % | -0.0789 |  |  | schematic |
| bias_startup | at most 200 us | 34.955724961 | 42.10309358 | 31.65 | schematic |
| bias_stability | at least 45 deg | 69.652209252 | 70.364596207 | 69.296236023 | schematic |
| model_agreement | at most 1.0 % | 0.19306 | 0.190661 | 0.320502 | schematic |
| logic_bench | at most 0 | 0.0 |  |  | configured |
| logic_reset | at most 0 | 0.0 |  |  | configured |
| flow_routing | at most 0 | 0.0 |  |  | configured |
| flow_setup_slack | at least 0 ns | 91.6996 |  |  | configured |
| flow_hold_slack | at least 0 ns | 0.204 |  |  | configured |
<!-- end of results table -->

The final trim codes were 47, 21 and 86 at tt, ss_cold and ff_hot. The model row compares the real-number model with whole-circuit runs at codes 0, 32, 64, 96 and 127 at each corner, and the sign-off labels the logic bench, the reset test and the flow "configured", because they are commands that run the RTL, the synthesised netlist and the routed logic rather than a SPICE netlist. The two rows of our own on the trim resistor through the model gave a largest step of 1.053, 1.061 and 1.054 LSB (at most 1.5) and a smallest of 0.986, 0.985 and 0.981 LSB (at least 0.5) at tt, ss_cold and ff_hot. The two rows of our own on the compensation (at most 75 % of the half period from the end of side 1's ramp to its hold, code 54) gave 36.7, 29.1 and 47.4 % with full comparator bias and 53.3, 42.8 and 66.4 % with lp set. The row of our own on the bias start-up (bias_startup_ramps: I_ref after supply ramps of 1 us to 1 s, a 100 us dip to 0.6 V and a 1 s slide to 1.0 V and back, each also 3 ms after a 20 nA push into ctl, within 1 % of I_ref after a 10 us ramp) read 0 % at all three corners, equal within the six digits that the bench prints.

Each drawn leaf has a configuration of its own in signoff/, with zero DRC errors, an LVS match and one row of the project's own on its extracted netlist. Each ended SIGNOFF PASS in the same CI run.

| Leaf | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| fogtick_comparator | rising_delay, at the ramp slope with an inverter load (ns) | at most 600 ns | 399.4 | 453.2 | 280.8 |
| fogtick_sampler | hold_step, when the discharge switch opens (mV) | ±0.5 mV | −0.209 | −0.082 | −0.308 |
| fogtick_ramp | ramp_reset_residue, 1 us after a reset (mV) | ±1 mV | −0.349 | −0.210 | −0.453 |
| fogtick_capacitors | capacitor_ratio, hold against ramp capacitance of each side (%) | ±0.5 % | 0.000 | 0.000 | 0.000 |

The capacitor ratio only shows that the wiring of the two capacitors of each side is equal, because the bench has no process gradient. All four planted faults were caught: discharge sinks drawn at L = 1 fail the halfbias row, a trim segment drawn at the wrong length fails the trim step row, a search that measures the code below instead of the upper neighbour fails the logic bench, and a unit map that gives one capacitor three units fails LVS.

CI took 58 min 28 s on 8 cores here, on a fresh clone with nothing else running. The bench runs of that CI run add up to 333.6 minutes (57 runs, the leaves' runs and the fault reruns included, from the file times of each run's command and log), so both the 45-minute CI budget and the 150-minute bench budget are missed, which is listed (ci_budget:bench_time). The longest runs were calibrate at tt, ff_hot and ss_cold (49.6, 48.7 and 48.1 minutes), the supply bench (37.5), the model bench (13.8 to 14.5) and the flow (9.2). Every bench's time-out is at least three times its run in that CI run. The sign-off starts its benches in the order of the rows in the locked limits, which list the supply row first.

The supply row is measured with the control logic as kit cells on transistors beside the analog core, at tt with a stored code, averaged over the clock period that follows the first rising clock edge. Every open item is listed with its reason in signoff/pending. The crossings of the specification's ranges are recorded in doc/crossings.md, the datasheet is doc/datasheet.md, and the design review and the failures met while building the design are in doc/design_review.rst and doc/design_notes.md.

![Side 1 over two periods at tt](doc/plots/waves_tt.png)

The figure shows side 1 over two periods at tt. It was made by `make plots` from the sources of commit 18b9b0c, with benches/review/waves.sp run through signoff sim on the extracted leaves and drawn by scripts/plot_waves.gp. The ramp rises from 0 V and ends at V_thr. The hold node is precharged above V_thr, discharged until the comparator rises, and then held as V_comp for the next ramp.

![Capacitor array](doc/plots/layout_capacitors.png)

![Comparator](doc/plots/layout_comparator.png)

The capacitor array (about 130 by 90 um) and one comparator (about 47 by 21 um), drawn by layout/fogtick_capacitors.tcl and layout/fogtick_comparator.tcl and made into pictures by `make layout-plot` (scripts/plot_layout.py) from the sources of commit 18b9b0c. The array places ramp1, ramp2, cn2 and cn1 over cn1, cn2, ramp2 and ramp1, so every capacitor's centroid is at the centre, with one m4 track per capacitor between vss shields in the middle channel.

## Use

Two commands do all the work. Both build the control logic (Verilator model for d_cosim, and the gate-level view on sky130_fd_sc_hd) and the four drawn leaves first.

| Command | What it does |
|---|---|
| `make sim` | calibration at the typical corner (CORNER=ss_cold or ff_hot for the others), printing the simulated time and the trim code every 0.5 ms and ending with the final code, frequency error and calibration time; it takes 30 to 50 minutes |
| `make test` | our own tests, then `signoff run` on every configuration in signoff/, then the open items in signoff/pending |

The other targets gate nothing and record what they find:

| Command | What it does |
|---|---|
| `make review` | the design-review benches (trim, comparator_mode, compensation_ends, bias_dc, reset_holds, resistor_tc, jitter, supply_core, supply_steps) at tt, ss_cold and ff_hot |
| `make crossings` | each block's shortest bench and calibrate at the four crossings of signoff/crossings/fogtick.toml (best with -j4) |
| `make model-sweep` | every code over 1.4 to 1.95 V and 0 to 70 C at the three corners with the real-number model, and the datasheet's model curves (gnuplot) |
| `make datasheet-plots` | the datasheet's curves of frequency against temperature and supply, start-up and supply current, from transistor simulations (gnuplot, about 50 minutes) |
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
