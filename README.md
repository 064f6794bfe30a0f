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
                 │ fogtick_ramp, kit drivers, receivers  │
                 └───────────────────────────────────────┘──▶ clk_out, cal_done, cal_err
```

## Results

Every figure below is from the schematic, since no block is drawn yet. All of them come from one run, the `signoff run signoff/fogtick.toml` inside `.ci/run` on a fresh clone of commit 20823bc (2026-12-23). That run took 28 min 50 s on 8 cores, and its verdict was SIGNOFF OPEN. A second `.ci/run` on a fresh clone of commit 48589c7 gave the same figures and verdict in 30 min 48 s. signoff wrote the figures to spec/table.md and spec/values.csv, and they are copied here by hand, one column per corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Frequency error after calibration (cal_accuracy, cal_accuracy_typ) | ±1 % | −0.076 % | −0.140 % | +0.170 % | met |
| Calibration time from reset release (cal_time) | 6 ms | 4.56 ms | 4.83 ms | 4.46 ms | met |
| Drift 0 to 70 C against 27 C, code 54 (drift) | ±1.5 % | 0.069 % | 0.109 % | 0.163 % | met, and the ±0.75 % stretch row too |
| Drift in the mismatch run, 10 fixed seeds (drift_mismatch) | ±1.5 % | 0.034 to 0.269 % | | | met |
| Line sensitivity 1.4 to 1.95 V (line_sensitivity) | 1.5 %/V | 0.536 %/V | | | met |
| Frequency shift at half comparator bias (comparator_bias) | ±0.5 % | −0.012 % | | | met |
| Supply current at 1.8 V, 27 C (supply_current) | 1.8 uA | not measured | | | open |
| Bias settling after a 10 us ramp (bias_startup) | 200 us | 18.7 us | 24.4 us | 18.5 us | met |
| Bias loop phase margin (bias_stability) | 45 deg | 69.0 deg | 68.7 deg | 69.8 deg | met |
| Model against transistors (model_agreement) | 1 % | not built | | | open |
| Logic bench, reset test, stock flow (logic_bench, logic_reset, flow_*) | | not built | | | open |

The final trim codes were 57, 21 and 111 at tt, ss_cold and ff_hot. The supply row is open because the gate-level logic does not run on transistors yet (doc/design_notes.md). The analog core alone, with the logic through d_cosim, draws 0.768 uA at tt in benches/review/supply_core.sp. Every open item is listed with its reason in signoff/pending.

![Side 1 over two periods at tt](doc/plots/waves_tt.png)

The figure shows side 1 over two periods at tt. It was made by `make plots` from the sources of commit 20823bc, with benches/review/waves.sp run through signoff sim on the schematic and drawn by scripts/plot_waves.gp. The ramp rises from 0 V and ends at V_thr. The hold node is precharged above V_thr, discharged until the comparator rises, and then held as V_comp for the next ramp.

## Use

Two commands do all the work. Both build the control logic first (Verilator model for d_cosim, and the gate-level view on sky130_fd_sc_hd).

| Command | What it does |
|---|---|
| `make sim` | calibration at the typical corner, printing the final code, frequency error and calibration time |
| `make test` | our own tests, then `signoff run` on every configuration in signoff/, then the open items in signoff/pending |

`make review` runs the design-review benches (trim, comparator_mode, bias_dc, reset_holds, supply_core) at tt, ss_cold and ff_hot. They gate nothing. `make plots` redraws the committed figure and needs gnuplot with its pngcairo terminal (Debian's gnuplot-nox).

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 (with d_cosim), Verilator, Icarus Verilog, Yosys and tclsh. The SKY130 kit is expected under `$PDK_ROOT/sky130A`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| analog/ | one SPICE subcircuit per block, and fogtick_core, the level that wires them |
| rtl/ | fogtick_ctrl and its d_cosim wrapper, SystemVerilog |
| benches/ | ngspice decks named after the figures they print, shared pins and logic views |
| benches/review/ | design-review benches |
| scripts/ | Tcl: bench figures from raw edge times, gate-level SPICE writer |
| tests/ | our own tests and their inputs |
| signoff/ | sign-off configuration, the locked limits, open items |
| doc/ | design review table, design notes |
