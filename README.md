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

RESULTS_TABLE

## Use

Two commands do all the work. Both build the control logic first (Verilator model for d_cosim, and the gate-level view on sky130_fd_sc_hd).

| Command | What it does |
|---|---|
| `make sim` | calibration at the typical corner, printing the final code, frequency error and calibration time |
| `make test` | our own tests, then `signoff run` on every configuration in signoff/, then the open items in signoff/pending |

`make review` runs the design-review benches (trim, comparator modes, bias DC sweep, reset) at tt, ss_cold and ff_hot. They gate nothing. `make plots` redraws the committed figures.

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
