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

## The logic model missed its power-on reset
The first transistor-level calibration at tt started from code 0 instead of 64, ran a search that could not finish, flagged cal_err at 1.0 ms and only then searched properly, so it took 5.55 ms. Every flip-flop resets on the falling edge of rst_n, and the Verilator model behind d_cosim starts with rst_n already low, so it never saw that edge and kept its zero initial state. Silicon flops act on the reset level, and Icarus treats x to 0 as an edge, so neither shows it. The reset pin in the benches now starts high for 1 ns and falls at 2 ns, which gives the model its power-on reset.

## Rebuilding the logic model crashed running simulations
A `make` that rebuilt build/fogtick_cosim.so while three calibration runs were going killed all three (exit codes -7 and -11), because `cp` rewrote the library that they had mapped. The build now copies to a new file and renames it over the old one, so running simulations keep the old library.

## A review bench took a locked bench name
The reset review bench was first called `reset`, which is the bench that the locked row logic_reset reads for the Icarus reset test. signoff judged logic_reset on the analog bench. It is now `reset_holds`.

## The gate-level logic does not run the oscillator on transistors (open)
The supply row needs the logic as kit cells on transistors. The netlist that Yosys writes (580 cells) passes the whole logic testbench in Icarus against the kit's Verilog cell models, so it is functionally right. On transistors, in a closed loop with a behavioural plant, it resets and releases the clear and then stops before the first ramp: with a 10 ns step the discharge flip-flop never sets, with a 1 ns step a dfstp_1 clocked by c1 follows its D input while c1 is low, and with gear integration the run flip-flop never starts the ramp. Each of those runs took 11 to 15 minutes for 3 to 8 us. The cause is not found yet. Glitches are the first suspect, ahead of a numerical effect. Several flip-flops of the phase control are clocked by gates of other flip-flop outputs (arm_clock is done1 & done2 & c1 & c2, and both_held is a gate of two XORs of hold and phase), and skew between those inputs can make a clock pulse that the zero-delay RTL model never shows. If that is the cause, it would fail on silicon too, and the phase control needs hazard-free clocks. The same netlist also passes the whole testbench in Icarus with the kit's cell models at a unit delay of 1 ns per cell, which shows no such pulse. Equal cell delays hide skew between paths of equal depth, though, so that run does not rule glitches out. The supply row stays open until this is solved. In the meantime benches/review/supply_core.sp measures the analog core with the logic through d_cosim (0.768 uA at tt), which leaves about 1 uA for the logic's roughly 6 nA of leakage and its switching.

## The ramp mirror set most of the untrimmed spread
The mismatch run spread the 27 C frequency at code 54 from -2.9 % to +4.2 %, which the trim range could not hold at the crossings. A bias-only deck run once with ten mismatch samples at tt (not kept) put the spread of iramp/I_ref at 3.0 % (sigma) and that of V_thr/V_ref at about 0.25 %, so the ramp mirror was the cause. Its fingers ran near weak inversion at 8 um² each. The matched mirror units (diode, load, ramp source and threshold source) went from 1/8 to 2/16 at the same W/L, and the same deck then gave 1.4 %. The threshold source has to use the same unit, because with the old unit beside the new diode V_thr/V_ref moved from 0.914 to 0.932.

## The precharge ran at 6.5 times the discharge current
The precharge sources were single 32/8 devices on the mirror gate, and bias_dc at ss_cold read 680 nA of precharge against 104 nA of discharge. A compensation lasts about (1 + r) times the precharge time, so the extra current lengthened every compensation by a third. Sixteen fingers at the mirror's W/L but of 1/8 size gave 4.8 times, because the short fingers carry more current. Sixteen copies of the 2/16 unit give 3.997 times at tt.

## Compensations overran the half period at ff_hot
Once the timer sinks were parked at vdd, the sink's drain capacitance discharged together with the timer node and the timer grew to 2.0 us at ff_hot. With the precharge at 6.5 times, side 1's discharge ended 0.1 us after side 2's ramp, so every other half period restarted from a cleared hold and the drift bench at tt found no ninth edge at 70 C. The timer sinks now carry about I_ref/2 and the timer capacitor is a 2 um MIM square. The compensation bench gives 0.78 to 0.94 us of timer and a compensation of 27 % (ss_cold) to 52 % (ff_hot) of the half period at code 54, and 32 % to 56 % with lp set.

## The first compensation sampled a rising threshold at ss_cold
With the shorter timer the clear after reset ended 8.9 us after release, while V_thr was still at 0.17 V. The mirror gate takes tens of microseconds to slew at start-up, and V_thr follows it. Side 2 held 0.22 V, where its comparator's tail has no headroom, so the comparator never fell and ramp 2 never ended. The timer sinks are now fingers of the V_thr diode's unit (five each, about 5/11 I_ref), so a timer cannot finish, and the clear cannot end, before V_thr is up.
