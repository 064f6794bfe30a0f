# Design notes

Each entry is a failure met while building the design, with its cause and the fix. Figures are from the schematic unless an entry says otherwise.

## d_cosim read the logic's vectors backwards
The first whole-circuit run held every control low, even through reset. The harness listed the digital nodes of the d_cosim instance least significant bit first, while d_cosim maps the first node of a port list to the vector's most significant bit. The instance now lists both vectors most significant bit first (benches/logic_cosim.spice).

## The logic model kept its state across transient runs
drift and line run several transients in one deck. Every run after the first gave no clock edge, and ngspice reported "XSPICE time is behind vtime" and outputs scheduled with impossible delay. The Verilator model behind d_cosim keeps its own time and state when a second `tran` restarts at 0. Each later run is now preceded by `destroy all` and `reset`, which builds a fresh instance and keeps the run's mismatch draw.

## V_thr came up tens of microseconds after I_ref
With 3.6 pF on vthr, V_thr reached its final value about 40 us after rt, so the first compensation sampled a threshold near 0.1 to 0.2 V. A V_comp that low starves the comparator's tail, its output stays high, and the ramp never ends. The decoupling is now 0.8 pF (one 20 um MIM square). A kick from the input selector decays with the diode's 1.4 uS in about 0.6 us, long before the next compensation reads vthr, and V_thr now settles about 15 us after the end of the supply ramp.

## Trim carries were 15 % wide
The first trim bench showed a 1.15 LSB step at 63 to 64. Each bypassed segment adds its switch's on-resistance, and the carry changes the number of closed switches by up to six. The bypass switches went from W = 1 to W = 2 um, and the widest step is now 1.075 LSB at tt.

## The precharge timer ran three times long
The first timer with 2 x 4.5 um MIM squares took 4.4 us instead of about 1.5 us. The gates of the starved inverter (L = 2 um) add about 15 fF, and its trip point sits below mid-rail. One 3 um square brings it to 1.38 us at tt.

## `>` in a control-section `let`
`let code = (v(trim0)[last] > vh)` failed with "ambiguous output redirect", because `>` redirects output in ngspice's control language. The comparison is written `gt`.
