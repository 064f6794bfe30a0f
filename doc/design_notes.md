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

## The gate-level logic did not run the oscillator on transistors
The supply bench at tt showed done1 and done2 rising together 0.9 us after reset release, then arm_clock, live and the fall of ext, and done falling again within 1 ns. arm_clock was an and4 of c1, c2, done1 and done2, and it clocked armed and both late acknowledge flip-flops. armed raised live, live dropped ext, and each timer dropped its done as soon as ext fell, so the clock pulse ended itself after the delay of that loop. Whether the flip-flops took a pulse that short depended on how ngspice stepped through it, which is why pre1 never rose with a 200 ns largest step while both precharges started at 10.908 us with a 20 ns step. Silicon would have the same race. Three more clock and reset nets (live, both_held and discharge1_reset_n) came from gates with XOR inputs, which glitch when their inputs move together. The unit-delay and inertial-delay Icarus runs hid both faults.

The phase control was rewritten so that every clock, set and reset pin sees c1, c2, done1, done2, a flip-flop output, or one kept kit gate: an and2 of rst_n and the search's restart, and a nor2 of the two late flip-flops. The clear runs the timers one after the other, and each done stays high until a later step of the sequence ends it. Timer 2 runs, then timer 1, then side 2 compensates, then side 1, and then side 1 ramps. In operation ext rises when the comparator falls during precharge and stays high until the comparator falls at that side's next ramp start. A late compensation runs the same sequence from cleared holds. `make ctrl-gate-test` runs the netlist in Icarus with a random transport delay per cell next to the RTL.

With cell delays down to 0.1 ns the gate-level run flags a data input (skip2_timer) that changes 0.997 ns after its own clock edge, inside the 1 ns window, although the event order still equals the RTL's: skip2_timer and start2_timer are clocked by done1 and read clear_end1, which the same edge sets. It stays a listed miss.

## ngspice stepped across the kit cells' edges
The rewritten phase control still stopped on transistors, but not for a reason in the logic. Debug decks of the supply bench at tt (not kept; stored code 54, reset released at 5 us, each saving the phase flip-flops and the timer nodes) showed two faults, both at times that moved with the largest step:
- With the default tolerances (trtol 7, chgtol 1e-14), and with most single changes to them, the late1 flip-flop and its taken flip-flop flipped together while done2 was still at 0 V and timer 2's first inverter was crossing slowly: at 6.028 to 6.191 us, 1 to 110 ns before done2 rose, depending on the largest step (10, 20 or 200 ns) and the options. The next done2 edge took the taken flip-flop back and the sequence never recovered. Each flip came within one accepted step of 0.6 to 4 ns.
- At a 2 ns largest step that first edge came out right, but done1 went from 0 to 1.70 V in one step of 1.06 ns and none of the five flip-flops on done1 took it.
The logic alone, driven by ideal sources with 1 ns edges, and a run with a breakpoint every 20 ps around the first done2 both gave the RTL's sequence: done2 rose, then the taken flip-flop, then late1 fell. The fault is the step control. chgtol 1e-14 C is larger than the charge of a cell's node (about 2 fC), so the truncation-error estimate never limits a step on a logic edge, and in a step that long the Newton solution can land on the other state of a latch. Three runs gave the RTL's sequence up to the first precharge: trtol 1 with chgtol 1e-17 at a 20 ns largest step (to 12 us), chgtol 1e-17 with rshunt 1e12 at 10 ns (to 8 us), and trtol 1 with chgtol 1e-16 and 1 fF on every node (cshunt) at 20 ns (to 12 us). These did not: reltol 1e-4, trtol 1 alone and chgtol alone at 10 or 200 ns, rshunt 1e12 at 20 ns with or without chgtol 1e-17 and at 200 ns with it, cshunt 1 fF alone or with chgtol 1e-16 at 20 and 200 ns, and the trapezoidal rule with chgtol 1e-17. The supply benches then used gear with trtol 1 and chgtol 1e-17, which change no device (the next note says what they use now). With them at a 200 ns largest step, a 45 us run went through the whole start sequence on transistors: timer 2, timer 1, the compensation of side 2 (precharge from 7.28 us, discharge from 12.65 to 19.72 us), that of side 1 (held at 32.02 us), and the start of side 1's first ramp at 32.22 us; it ended before that ramp did, so it shows no clock edge. It took 27 minutes. The same run at a 20 ns largest step gave the same events within 8 ns (the ramp started at 32.213 us against 32.221 us) and took 30 minutes, so the whole supply bench would take about 2.6 hours. They were slow: 12 us of the whole circuit took 18 minutes on one thread, so the supply bench's 235 us could not end within CI (the next note says how it was made to). Every whole-circuit ngspice run here also takes about 4.2 GB, so at most five run at once on this machine; one run of six was ended by the kernel for lack of memory.

## The supply bench took 86 minutes and measured past its run
Three faults kept the supply row from a figure once the logic followed the RTL, all found with debug decks of the supply bench at tt (build/, not kept):
- ngspice used its default solver, Sparse 1.3, for the 36 948 equations that the kit cells bring (each kit transistor adds its body-resistor and source and drain nodes). `.options klu` ran a 10 us probe in 302 s of transient time against 771 s (the Sparse probe shared the machine with three other runs, the KLU probe with one), with the same 2301 accepted steps and the first done2, done1 and pre2 edges within 0.06 ns. Device bypass (`bypass=1`) made it slower, 10 937 steps against 3215.
- The time went on the logic's edges, not on the ramps: each half period held five bursts (at the clock edge, 0.2, 0.4, 1.1 and 6.5 us after it) of 400 to 680 steps of about 2 ps each, and only some 45 steps between them. At trtol 1 and chgtol 1e-17 with KLU the bench's 235 us took 86 minutes.
- The bench measured from the first rising edge after 100 us to the fifth, but on the extracted core the period at code 54 is 32.1 us, not 30.5 us, so the fifth edge after 100 us falls after 235 us and the measure found nothing. The 86-minute run printed no idd_ua for that reason.
From the waveform of that run (stored code 54, reset released at 5 us): the first rising clock edge came at 48.04 us and the periods after it were 32.096 to 32.109 us; the five whole periods from it drew 0.94425 to 0.94529 uA each, so the clock has settled by its first rising edge. A run at trtol 2 and chgtol 1e-16 (with KLU) gave the same ten edges within 14 ns and the same current per period within 0.1 % (0.94505 against 0.94428 uA in the first period) in 18 389 steps to 205 us against 36 007. The logic view now uses those tolerances, and the supply bench measures the four periods from the first rising edge and ends at 180 us, which the step count of that run put at about 36 minutes on one thread (an estimate). benches/review/supply_tight.sp keeps the tighter tolerances as the reference (`make supply-tight`); it was written from the 86-minute debug deck and has not been run in its own form. In the CI run of commit 562026a the supply bench printed 0.947 uA at tt and took about 38 minutes; it started 12.5 minutes into the run, behind the benches listed before it, and CI took 51 min 4 s. A rerun of supply_steps at the new tolerances after that CI run printed the first clock edge 34.7304 us after release at a 20 ns largest step and 43.0399 us at 200 ns, a shift of 8.31 us. So at trtol 2 and chgtol 1e-16 a 20 ns largest step still lets the cells leave the RTL's sequence; the run saved only clk_out, so where it left it is not known. The supply bench runs at 200 ns, where the same settings agreed with the tighter run, and in its CI run the first edge came at 48.048 us, 43.05 us after release, as in the tighter runs (43.03 to 43.04 us). The view's settings are not robust to the step, though, and supply_steps at them is listed in signoff/pending.

The supply_steps review bench also failed to print its step shift: `destroy all` removed the first run's edge time before the subtraction. It now keeps that time in a shell variable. Its two runs at trtol 1 and chgtol 1e-17 with KLU had printed the first clock edge 43.0255 us after release at a 20 ns largest step and 43.0375 us at 200 ns, a shift of 12 ns.

## The ramp mirror set most of the untrimmed spread
The mismatch run spread the 27 C frequency at code 54 from -2.9 % to +4.2 %, which the trim range could not hold at the crossings. A bias-only deck run once with ten mismatch samples at tt (not kept) put the spread of iramp/I_ref at 3.0 % (sigma) and that of V_thr/V_ref at about 0.25 %, so the ramp mirror was the cause. Its fingers ran near weak inversion at 8 um² each. The matched mirror units (diode, load, ramp source and threshold source) went from 1/8 to 2/16 at the same W/L, and the same deck then gave 1.4 %. The threshold source has to use the same unit, because with the old unit beside the new diode V_thr/V_ref moved from 0.914 to 0.932.

## The precharge ran at 6.5 times the discharge current
The precharge sources were single 32/8 devices on the mirror gate, and bias_dc at ss_cold read 680 nA of precharge against 104 nA of discharge. A compensation lasts about (1 + r) times the precharge time, so the extra current lengthened every compensation by a third. Sixteen fingers at the mirror's W/L but of 1/8 size gave 4.8 times, because the short fingers carry more current. Sixteen copies of the 2/16 unit give 3.997 times at tt.

## Compensations overran the half period at ff_hot
Once the timer sinks were parked at vdd, the sink's drain capacitance discharged together with the timer node and the timer grew to 2.0 us at ff_hot. With the precharge at 6.5 times, side 1's discharge ended 0.1 us after side 2's ramp, so every other half period restarted from a cleared hold and the drift bench at tt found no ninth edge at 70 C. The timer sinks now carry about I_ref/2 and the timer capacitor is a 2 um MIM square. The compensation bench gives 0.78 to 0.94 us of timer and a compensation of 27 % (ss_cold) to 52 % (ff_hot) of the half period at code 54, and 32 % to 56 % with lp set.

## The first compensation sampled a rising threshold at ss_cold
With the shorter timer the clear after reset ended 8.9 us after release, while V_thr was still at 0.17 V. The mirror gate takes tens of microseconds to slew at start-up, and V_thr follows it. Side 2 held 0.22 V, where its comparator's tail has no headroom, so the comparator never fell and ramp 2 never ended. The timer sinks are now fingers of the V_thr diode's unit (five each, about 5/11 I_ref), so a timer cannot finish, and the clear cannot end, before V_thr is up.


## The trim range was re-centred twice
R = R_t·(0.66 + 0.00709·code) put the calibrated tt code at 41 and ss_cold at 16 on the extracted core, whose capacitors read about 6 % above the schematic's. That left the slow end of the passives (ff with high R and C) a few codes above zero once mismatch was added. The fixed part was shortened to 0.62 R_t, and the crossings then ended between codes 16 and 94.

## The drawn comparator is 35 to 60 % slower than its schematic
The rising delay scales almost linearly with the capacitance on x, because near the crossing the pair has only a few nA of difference current to pull x down. In the first drawing the pair and the mirror sat side by side and x and d ran 34 um along each other, which put about 14 fF on x and stretched the rising delay from 176 to 333 ns to 488 to 687 ns. The mirror is now stacked over the pair on one grid, so each drain runs straight up to the drain on the same net. That leaves 4.99 fF on x and 281 to 453 ns (leaf row rising_delay). The delay difference between the modes at half bias then reaches 21.9 ns at ss_cold against the 23 ns planned, so any further wire on x or out should be checked with comparator_mode on the extracted leaf.

## The ramp reset left about 1 mV
The reset switches (W = 1 um, L = 0.5 um) hold the ramp nodes at vss for a whole half period, so the 3.5 pF is long empty before they open. What is left is the switch's own channel charge, which pulled the ramp 0.49 to 1.06 mV below vss over the corners and missed the leaf's ±1 mV row at ff_hot. A switch of W = 0.42 um at the same L leaves 0.21 to 0.45 mV.

## Capacitor tracks coupled the hold nodes
The first array had four m5 tracks side by side over m4 stubs, which put 3 to 12.6 fF between nets. With 12.6 fF from cn2 to cn1, a 0.5 V swing of cn2 would move a held cn1 by about 1.8 mV (estimate). The tracks are now m4 between vss shields with m5 stubs, and each pair couples 0.9 to 1.0 fF.

## Extraction adds plate capacitance to every MIM unit
For a lone generator unit, Magic's extraction adds about 76 fF between the m4 top plate and the m3 bottom plate on top of the kit's MIM device, although the MIM's own top plate lies between the two. The extracted ramp and hold capacitors therefore read about 4.4 % high. The error is equal on all four capacitors, so the ratio row and the delay cancellation do not see it, but the frequency at a fixed code reads low by the same amount (f27_err_pct at code 54 is -8.5 % on the extracted core against -2.7 % on the schematic, with the wiring included). The calibration takes it up, and the trim range was re-centred with it included, so silicon would end a few codes higher than these runs.

## The sampler's timer wiring lengthened the timer
The first sampler layout put the timer PMOS and NMOS in separate rows about 15 um apart. That gave x, y1 and y2 9 to 13 fF of wiring each and made the leaf bench's timer 63 % longer than the schematic's (0.873 us against 0.535 us at tt). The timer PMOS are now stacked over their NMOS column by column, with upright and upside-down devices alternating stage by stage, which brings the timer to 0.717 us (+34 %). About 2 fF of x is the poly head of the two L = 2 gates and 0.7 fF is the MIM's own fringe, so routing cannot gain much more. Every unrelated m3 must stay 1.34 um from the top plate of the 2 um timer capacitor, so both plates are brought out on m4.


## Where the 20 ns and 200 ns supply runs part
supply_steps at the logic view's settings (trtol 2, chgtol 1e-16) put the first clock edge 8.3 us earlier at a 20 ns largest step than at 200 ns. A copy of the deck that also saved every flip-flop output of the phase control, both timer nodes and both hold nodes (run at tt on the netlist of commit 2c84ac4, 70 us each, not kept) gave the same first edges as before, 34.73 and 43.04 us after release. Every saved event agreed within 15 ns up to 26.98 us after release: the clear with both timers, the compensation of side 2, and side 1's precharge, timer and discharge. At 26.996 us, in the 20 ns run only, cross1, toggle1, clear_end1 and start2_timer fell and base1 rose, all inside one accepted step of 2.9 ns that followed a step of 14.7 ns. No clock or reset input of those flip-flops moved (c1, c2, done1, done2, late1 and late2 were all still), and c1 rose 14 ns later, when side 1's discharge ended. With clear_end1 low the holds were cleared and the start sequence ran again from a different state, so the first clock edge came early. The 200 ns run took c1's edge as the RTL does and matches the runs at trtol 1 and chgtol 1e-17. The fault is the step control again, not the logic: a long step ends just before a comparator edge, and the next one lands the cells' latches in the other state. The supply bench keeps its 200 ns step, and supply_steps now writes its control and timer nets to a file in each run folder so that the two runs can be compared event by event.

## A race sampled by several flip-flops
late1, held2 and the start flip-flops of side 1 all read held1 on the same c2 edge, the end of side 2's ramp. Near the overrun boundary c1 rises at the end of side 1's compensation within a gate delay of that edge, so the flip-flops could resolve differently and split the state. late1 is now the only flip-flop that reads held1 there, and late2 the mirror. A side stays held after its own ramp and is released when the other side's comparator falls at the start of that side's ramp, a later event, so every other reader sees a settled held1. held1 and held2 became the parity of two flip-flops (hold1_set on c1 rising, hold1_free on c2 falling), so each event moves only one of them. The gate-level run now puts c1 and c2 within 0.9 ns of each other in both orders, and every such case keeps a consistent state at three delay seeds. A first version released the held side at the other side's ramp start without waiting for its own discharge to end, which sent side 2 straight back into discharge after the start sequence and restarted the clock endlessly. The release now also waits for discharging to be low.

The repair costs compensation time. The release at the other side's ramp start delays every precharge by one comparator fall delay, and the comparator, having rested high for it, then falls more slowly. The compensation bench gives 49.8 % and 66.6 % of the half period at tt and 68.2 % and 86.9 % at ff_hot (lp low and high, code 54), against 42.8 %, 52.2 %, 55.5 % and 63.6 % before and the 75 % window that the timer was sized for. A version that released the side at the end of its own ramp instead, reading nothing of the other side, gave the old 42.8 % to 63.6 % back and passed the gate-level run, the logic bench and a calibration at ff_hot, but in the supply bench on transistors clk_out rose at 48.04 us and did not fall again within 38 us, so the oscillator stopped after its first edge. There was no time to find where the kit cells left the RTL's sequence, so that version was dropped, and the compensation window at ff_hot with lp set stays a listed miss (compensation_window:ff_hot). The clock still runs there, because the compensation ends before the other side's ramp, but the margin against a restart is 13 % of a half period instead of 25 %.

## A skip ended on the edge that raised held
The gate-level run at seed 3 showed a pre1 pulse that the RTL does not have. The skip of side 1's first precharge ended at run, on the same c1 edge that raised held1, and held1 arrived one cell later, so pre1 was enabled for that cell delay. A skip now lasts until that side's first ramp starts (ramped1, clocked by c1 falling).

## The missing-reference count stopped at the first reference edge
A reference that stopped during the search left a partial code with neither cal_done nor cal_err, because the count of oscillator periods without a reference edge ran only until the first edge. The reference domain now flips a beat flip-flop at every oscillator edge it sees, and the oscillator domain restarts the count whenever the synchronised beat changes. At 64 periods cal_err rises, and the search restarts from the MSB when the reference returns. The logic bench's case with the reference stopped after the third bit raises cal_err 1.95 ms later and then ends at the right code.

## The logic bench first missed a neighbour slip
With targets placed exactly on a code, a search whose final comparison measured the code below instead of the upper neighbour still ended right, because the neighbour step never mattered. Targets between codes (20.2, 21.8, 90.2 and 91.8) catch it, and that slip is now the planted logic fault.

## The model's timer fell with ext in the same time step
A zero-delay fall of done landed in the same Icarus time step as the phase flip-flops that had dropped ext, and the clock period came out at 30.4 or 71.3 us depending on the order of the source files. done now falls 2 ns after ext, as the sampler's inverters make it do.

## The model bench's block runs were disturbed by their own stimulus
Four faults of the first fits, each found against the whole-circuit points. Switching a precharge source moves V_ref by up to 1 % for about 10 us, so a ramp started inside that window read a slope 2 % low; the slope run now starts its ramp at 90 us with nothing switching in the 25 us before. With 5 ns control edges chg1 and chg2 overlapped and shared charge between the ramps, which doubled the step at the start of a ramp; the slope run now uses the 1 ns edges of the logic view's bridges. The comparator's edge kicks V_thr through its input pair, so a hold behind an ideal V_thr source ended about 1.7 mV high and the model's period 0.4 to 0.6 % long; compensation mode is now measured on the real sampler, capacitor leaf and bias. ngspice's `reset` restores the netlist temperature, so the second pass of the comparator deck ran at the header's temperature until `option temp` was set again after it. At ss_cold V_thr was still rising at 45 to 50 us, so the comparator stimulus now starts at 70 us.

## Frequency steps in plain LSB read high
Frequency goes as 1/R, so a step counted in LSB of the end-point line of frequency reads 2.39 LSB at code 0 for a perfect trim. trim_model takes its LSB from the straight line that the period follows from code 0 to code 127.

## The flow timed rst_n into the clock gate
rst_n clocks the trim_load strap flip-flop, and the clock gate's latch is enabled through a gate of rst_n and ref_clk, so OpenSTA also clocked the latch by rst_n and timed rst_n into its input as a time-borrowing path with no slack. A set_sense -stop_propagation of rst_n at that gate pin removes the path. Because rst_n is a clock, the tree builder also buffered the whole reset network, which we left as it is since a buffer cannot glitch. The flow resizes the kept cells and adds port, hold and clock-tree buffers, so the routed netlist differs cell for cell from the one that the gate-level test and the supply bench read, though its logic is the same.

## Long runs now stop at their figure
calibrate used to run to 6.4 ms and the fixed-code benches to 520 us whatever the period. Each now pauses on the event that its figure needs (cal_done, or the first two rising clock edges past 100 us) with ngspice's `stop when`, and resumes to a point a little past its last measured edge: 0.35 ms past cal_done in calibrate, half a period past the ninth edge in drift, line and halfbias, and one period and 6 us past the first edge in the supply bench. At tt calibrate ended at 4.94 ms with the same code, error and time as the 6.4 ms run, and drift took 119 s against about 180 s. The pauses move ngspice's time points a little, which moved the tt figures by a few thousandths of a percent in drift and halfbias and the line figure from 0.471 to 0.418 %/V, so the run-to-run spread of these figures is of that size. The supply bench's time is mostly its start: a run to two periods past the first edge took about 35 minutes of a machine shared with other runs, against about 38 minutes for the old run to 180 us in CI, so the bench now averages over one period, which agreed with the next one within 0.07 %.

## The jitter estimate found the bias off at ss_cold
The first run of benches/review/jitter.sp at ss_cold printed a ramp current of 0.27 nA and a period jitter of 3.6 us. Its .noise runs start from an operating point, and at 1.4 V the bias loop has a stable off state there, because the start-up branch acts only in a transient. A nodeset of 0.45 V on rt puts the operating point on the running state, and the three corners then give 11.6 to 14.1 ns of period jitter (estimate). A .noise or .op deck of the bias needs that nodeset at every corner.

## The model drifted with temperature where the circuit does not
With C_ramp, the ramp residue and the hold step fitted at the corner's own temperature only, the model at tt and code 54 was −0.18, +0.13 and +0.54 % off whole-circuit runs at 0, 27 and 70 C, and its curve moved by 0.75 % from 0 to 70 C where the transistors moved by 0.02 %. Most of it was the comparator's delay in clock mode: inside the core it ends each ramp 380 to 390 ns after the crossing, while the comparator bench alone gave 342 ns. The slope run now measures that delay in the core, with side 1's hold precharged near V_comp, and fits C_ramp, the residue and the hold step at 0, 27 and 70 C and at 1.4, 1.8 and 1.95 V. A mark source that toggles every 10 ns, tied to nothing in the IP, forces short steps around the ramp start and the crossing, because at a 50 ns step the measured delay scattered by up to 15 ns. The same check then gave −0.05, +0.03 and +0.17 % over temperature and +0.21, +0.15 and −0.09 % at 1.4, 1.6 and 1.95 V. The model still moves 0.24 % from 0 to 70 C and is flat against supply where the transistors rise 0.29 %: at 1.4 V the circuit's ramp slope is about 0.14 % lower than the model has it, and the in-core delay grows by about 16 ns where the fit has 3 ns, neither of which is explained yet. The first version of this slope run never switched side 1's comparator, because its hold sat at 0.14 V, and the next one left the hold 60 mV above I_pre·t/C_hold; the run now precharges that hold to about V_thr and takes the offset seen in the idle run off the precharge length.

## The sign-off run did not fit a slower machine
On a machine of the same kind as the one behind the earlier CI times, the d_cosim decks ran about twice as slowly: drift at tt took 234 s alone against 119 s, and calibrate at tt ran past its 40-minute time-out. With seven other runs beside it a drift run took 330 to 350 s, so a full CI load slows each run by another 1.4 to 1.5 times. A profile of a 200 us piece of the drift deck at tt put 75 % of the time in device evaluation, at 3.6 Newton iterations per time point. Between clock events the idle reference source (ref_on = 0, still a pulse) set a breakpoint at every would-be edge, and each logic event took 25 to 43 steps below 2 ns. In calibrate every reference edge costs about 22 time points, and 300 us of the search took 110 s alone, so 4.95 ms is about 30 minutes alone and 46 minutes in a loaded run.

We tried three ways to make the runs shorter, each compared at tt with the plain settings (trtol 1, which ngspice sets for the d_cosim devices, Sparse 1.3, reltol 1e-3). Figures of the plain settings moved under changes that should not matter (the idle reference source shifted by 0.3 us or its period by 0.7 ns): drift_pct 0.089 to 0.127 %, f27_err_pct −4.945 to −4.962 %, and line 0.28 to 0.46 %/V.
- Step control and solver, on a 300 us piece of calibrate and on whole benches. A larger itl4 changed nothing, gear took 1.6 times longer, and KLU alone gained a few percent. xtrtol = 3 was 1.3 times faster but gave drift_pct −0.052 %. Device bypass with KLU was twice as fast but lengthened the period by 0.16 to 0.2 %, and at reltol 2.5e-4, where the period agreed with a reltol 1e-4 run, it gained only 10 %. KLU with xtrtol = 2 ran calibrate 1.17 times faster with the same code and time (error +0.037 against +0.006 %), but moved line to 0.68 %/V, halfbias from −0.009 to −0.045 % and the compensation share from 49.8 and 66.6 % to 51.2 and 67.5 %. xtrtol = 2 alone gained 9 % on calibrate and kept drift_pct at 0.120 %, but moved the calibrated error to −0.053 %.
- The reference source without breakpoints when it is off (its start moved past the run). drift took 13 % less time but read 0.193 % and f27_err_pct −5.011 %.
- Shorter measurements. From the clock edges of one drift run per corner, single periods at tt spread from 32.077 to 32.126 us, so four periods instead of eight, or a start at 60 us instead of 100 us, moved drift_pct at ff_hot from 0.119 % to between 0.175 and 0.299 %.
Slower receiver edges (the logic's pin loads on c1, c2, done1, done2 and ref_clk) made 38 % more time points, and faster bridge edges changed nothing. None of these agreed with the plain settings, so every deck keeps them. The bench run time and the CI time therefore stay above their budgets here, and that is a listed miss (ci_budget).

## make sim printed nothing and missed the layouts
`make sim` on a fresh clone stopped at "there is no file build/layout/fogtick_ramp.gds", because the target built the logic but not the four drawn leaves that the configuration simulates, and where it ran it printed nothing for the whole calibration. sim, review and plots now build the layouts. calibrate pauses every 0.5 ms to print the simulated time and the trim code, and scripts/sim.tcl shows those lines as the run goes and ends with the code, the error and the calibration time. The pauses moved the step pattern a little. A plain calibrate at tt with them ended at code 47 in 4.5844 ms with an error of −0.018 %, against +0.006 % without them.

## The release at the ramp end stopped the kit cells through step control
We brought back the release of a side at the end of its own ramp, which keeps the compensation at 55.5 and 63.6 % of the half period at ff_hot (lp low and high) instead of 68.2 and 86.9 %, and looked for the first event where the kit-cell run leaves the RTL's sequence. The debug decks were copies of the supply bench at tt, code 54, with every flip-flop of the phase control, both timer nodes and the comparator nodes saved, against the same deck with the RTL through d_cosim (build/, not kept).
- The earlier version at the logic view's trtol 2 and chgtol 1e-16, 200 ns largest step: at 64.073 us, in one step of 3 ns after one of 15 ns, second2, hold2_set and start1_hold fell from 1.8 V to 0 V while their clock c2 was still at 0 V and clear_n at 1.8 V. cout2 was at 0.61 to 0.65 V, where the receiver's first inverter starts to switch, and c2 rose 16 ns later. Side 2 then precharged again instead of side 1 ramping, and the clock stopped after its first edge. At a 20 ns largest step it also stopped after its first edge.
- A version whose phase, release and late flip-flops tell the end of a ramp by discharging, which no rising edge of the same comparator moves, instead of held, which the release drops on that edge. It passed the gate-level run at all three seeds (seed 3's window flag went away), the logic bench and the reset test, and gave 42.8 and 52.2 % at tt, 31.7 and 39.3 % at ss_cold and 55.5 and 63.6 % at ff_hot. supply_steps put its first clock edge 43.03 and 43.04 us after release at 20 and 200 ns, but the supply bench found no clock edge in 180 us. Its debug copy showed toggle2, whose clock done2 stayed at 1.8 V, fall through 0.88 V within one 3 ns step after a 15 ns step at 19.715 us, again while cout2 passed 0.62 to 0.66 V and 14 ns before c2 rose.
- The earlier version at trtol 1 and chgtol 1e-17, 200 ns largest step: 100 us with four clock edges and the same 68 control events as the RTL. It took 67 minutes with other runs on the machine.
No flip-flop can change with its clock and reset still, so the fault is the step control of the logic view again: a long step ends just before a comparator edge and the next one lands a latch in its other state. It depends on the step pattern (the two 200 ns decks differ only in their print step) and not on the logic. The release at the ramp end can land only with the kit-cell view at trtol 1 and chgtol 1e-17, which would take the supply bench from about 30 to about 60 minutes, and only after a 20 ns run at those settings agrees. Neither fits the bench-time budget on this machine, so the present release stays and the timer was shortened instead (next note).

## The compensation overran its window at ff_hot with lp set
With the release at the other side's ramp start, a compensation at ff_hot with lp set took 86.9 % of the half period (code 54), against the 75 % that the timer was sized for. The release at a side's own ramp end could not land (previous note), so we took the other lever that the timer offers. A compensation lasts about five times the precharge, and the precharge ends one timer length after the comparator falls, so every 0.1 us of timer costs about 0.5 us of compensation. Each timer sink now has ten fingers of the V_thr diode's unit instead of five (about 10/11 I_ref) and a 16/2 cascode like the discharge sinks. The sinks still mirror the V_thr diode, so a timer still cannot end before V_thr is up.

Runs with `signoff sim` on the schematic bias and the four drawn leaves, code 54, lp low / lp high:

| Timer sink | Bench and corner | Figures |
|---|---|---|
| 5 fingers | compensation, ff_hot | 68.2 / 86.9 %, timer 1.01 us |
| 8 fingers | compensation, ff_hot | 53.2 / 73.0 %, timer 0.66 us |
| 10 fingers | compensation, ff_hot | 46.8 / 66.3 %, timer 0.53 us |
| 10 fingers | compensation, tt and ss_cold | 36.5 / 53.7 % and 28.5 / 41.7 %, timer 0.51 and 0.48 us |
| 5 and 10 fingers | halfbias, tt | −0.009 and −0.029 % |
| 5 and 10 fingers | halfbias, ss_cold | −0.062 and −0.023 % |
| 5 and 10 fingers | line, tt | 0.460 and 0.439 %/V |
| 5 and 10 fingers | drift, tt | 0.100 and 0.109 % |
| 10 fingers | startup, tt | 34.8 us |

Eight fingers left too little margin. The timer follows the sink current almost exactly (1.01, 0.66 and 0.53 us), so little of it is gate delay. The timer must still outlast the comparator's fall at ss_cold with lp set, which decides whether both crossings start from a saturated first stage. A debug copy of the ss_cold compensation deck with the comparator's nodes saved (not kept) showed the first stage within 6.3 mV of vdd when ext rises and within 1.1 mV when discharge starts, and the comparator output reaching vss about 40 ns before the 0.49 us timer ends. That is now the tightest margin of the compensation, so a shorter timer would have to be checked against it first. halfbias and line stay within their run-to-run spread. The two timer sinks are parked on vdd while ext is low, so they add about 45 nA to the supply current. The supply bench at tt gave 1.009 uA with them (limit 1.8 uA), and its clock ran.

## The model's compensation started at the ramp end
The model bench printed a compensation share of 55.3 and 62.9 % at ff_hot for codes 0 and 127 from a closed form that starts the compensation at the end of the side's own ramp, where the transistors gave 66.2 and 70.5 %. The share now comes from the events that the RTL drives around the model (chg1 falling, dis1 falling, chg2 falling, as in the compensation bench), with lp low and high. The slope runs also measure the comparator's fall at the other side's ramp start after it has rested high, which is the release that the logic waits for, and that figure replaces fall_clock. Whole-circuit runs with the hold saved showed two steps that the model left out: the hold jumps by 22 to 42 mV when the precharge source turns on and by about −15 to −18 mV when the discharge sink does. Both are fitted from side 2's hold in the same slope runs (pre_kick, dis_kick). The whole-circuit runs of the model bench measure the transistors' share too, and one more run per corner at code 64 with lp high gives it there.

On the circuit of commit c8aa0b2 (five-finger timer sinks) the two agreed within 2.2 points at tt, but the model read up to 7.7 points low at ss_cold and 5.3 points low at ff_hot and code 0. The model scales every delay as 1/I_ref from its value at code 64, while the transistors' delays shrink less than that at high current. A whole-circuit run at ss_cold and code 0 gave a release of 0.23 us, a timer of 0.51 us and a hold 4.80 us after the ramp end, where the model gave 0.17, 0.40 and 3.97 us. A current exponent per delay, fitted from one more comparator run at code 0, should close the gap. It was not built, and the gap is listed (model_share:gap).

A debug copy of the compensation bench made for this work, restarted with reset and alter for lp as the bench does, showed half periods of about 20 and 10 us at tt, so we checked the bench's own runs. With the ten-finger timer sinks its lp-high run measured a half period of 16.031 us at tt, 19.824 us at ss_cold and 12.538 us at ff_hot, against 16.034, 19.786 and 12.494 us in the full-bias run, so the bench's figures come from a regular clock.

## The code-end compensation bench measured code 0 twice
The first version of benches/review/compensation_ends.sp set code 127 with alter before its third run and only changed lp before the fourth. ngspice's reset undoes every alter, so the fourth run measured code 0 again and printed the same share for both codes at ff_hot. The deck now sets the code again after each reset.

## The bias loop bench lost its loop at ss_cold
In the CI run of commit 60ded39, the first with ten-finger timer sinks, the bias_loop bench at ss_cold printed a phase margin of 202.6 degrees. A copy of its deck printing the loop gain showed −108.7 dB at 10 Hz, where the five-finger circuit gives +66.2 dB and 72.5 degrees, so the two ac runs no longer see the working loop and the figure means nothing, although the row counts it as met. tt, ff_hot and the four crossings read 68.1 to 76.4 degrees, and the whole circuit starts and runs at ss_cold. Loading the timer sinks with a parked switch, as the sampler does, instead of the bench's PMOS diodes gave the same −108.7 dB. The bench's operating point came out with ctl at 1.397 V, pg at 0.421 V, rt at 0.421 V and ncas at 0.891 V, against 1.026, 0.745, 0.533 and 0.631 V with five-finger sinks, so the op analysis from the bench's nodesets lands on another DC solution (V_thr is 0.495 V in both). It is the edge of the collapse that a slow supply ramp reaches, and the next note gives the cause and the fix.

## The bias stayed off after a slow supply ramp
After a supply ramp of a few milliseconds the bias never reached its working current, so the whole circuit never clocked. The start-up was a kick alone: xsc coupled the supply's slope onto runb, and xsen, gated by rt, drained runb as soon as V(rt) rose. On a slow ramp the slope lifts runb by almost nothing. The loop came partly up at low supply, xsen pulled runb down, and as vdd rose the loop settled with ctl at vdd, xfol in triode so that pg followed rt, and the cascode gates, biased through xbn from V(rt), starving every mirror. From there the current only ran down. benches/startup_ramps.sp (the bias with its trim resistor at code 54 and its next-stage loads) shows it at every corner. 10 ms, 100 ms and 1 s ramps left I_ref at 15.6, 22.3 and 4.8 nA at tt, 31.9, 32.6 and 6.5 nA at ss_cold and 9.0, 5.5 and 1.5 nA at ff_hot, against 103.8, 103.7 and 101.1 nA after a 10 us ramp, and a 1 s slide to 1.0 V and back left 0.29 nA at ss_cold. Its row, bias_startup_ramps, read 96.3, 99.7 and 98.5 % on that circuit (limit 1 %). The bias_loop bench at ss_cold had found the edge of the same collapse from its nodesets (previous note).

The start-up now senses the loop at DC. xsp copies a quarter of the loop current onto runb, and three units of the reference kind gated by rt (xsn) sink it in place of xsen. runb therefore falls only when the sink at V(rt) exceeds three times that copy, and in the collapsed state, where pg sits near rt, xsp holds runb high and the drives stay on. The trip and the edge were measured with debug decks of the bias (build, not kept). With the drives held off after start-up, current pulled slowly out of ctl (0 to 150 nA over 50 ms) lowered V(rt) until runb rose through vdd/2. That happened at 0.445, 0.491 and 0.383 V at tt, ss_cold and ff_hot and at 0.489, 0.385, 0.503 and 0.367 V at ss_cold_1v95, ff_hot_1v4, ss_cold_rc_low and ff_hot_rc_high, 42 to 48 mV below the working V(rt). The edge, where the starved chain with ctl forced to vdd passes exactly V(rt)/R (a .dc sweep of rt with the start-up removed), is at 0.371, 0.421 and 0.307 V and at 0.412, 0.314, 0.436 and 0.292 V, so the release is 68 to 77 mV above it.

Runs with `signoff sim` (schematic bias and trim):
- startup_ramps: 0 % at tt, ss_cold, ff_hot and the four crossings, I_ref equal to the 10 us ramp's in every case within the six digits that the deck prints. A copy at reltol 1e-4 with a tenth of each largest step printed the same at the three corners, in 430 to 440 s against about 45 s.
- I_ref after a 10 us ramp is 103.775, 103.733 and 101.061 nA at tt, ss_cold and ff_hot, as before the change.
- startup: 34.96, 42.10 and 31.65 us (34.77, 41.78 and 31.65 us before).
- bias_loop: 69.65, 70.36 and 69.30 degrees, with 69.4, 66.1 and 67.9 dB of loop gain at 10 Hz (72.02, 202.6 and 71.77 degrees before). The xsn gates on rt cost about 2.5 degrees. The crossings read 70.2, 69.4, 65.5 and 74.3 degrees. The bench now prints a margin only with at least 40 dB at 10 Hz and ctl at least 0.2 V below vdd. On the old circuit at ss_cold it printed none, with −108.7 dB and ctl 2.6 mV below vdd.

Debug decks of the bias (not kept), read 3 ms after the ramp: ramps of 3 us, 30 us, 100 us, 300 us, 3 ms and 30 ms gave the working I_ref at the three corners and the four crossings. In the working state the drives pass at most 1.3 pA into ctl (xsu1), 4.0 pA out of pcas (xsu2) and 1.5 pA into ncas (xsu3) at 0 and 70 C at the three process corners, against the 50 pA that would move I_ref by 0.05 %. The whole circuit (logic as RTL through d_cosim, code 54 stored, reference idle, drawn leaves extracted) after a 10 ms ramp, with rst_n released 0.1 ms after it, clocked 38.5, 42.8 and 33.6 us after the release at tt, ss_cold and ff_hot, with periods of 32.07, 39.62 and 24.98 us, and V(rt) read 0.486, 0.530 and 0.427 V at the end of the ramp.

Two other versions were tried:
- The sense without xsc. After a 10 us ramp pg follows vdd, the loop has no current to copy, and runb rises only by leakage: the start-up fired 5.2 ms after the ramp began at tt, 57 ms at ss_cold, 34 ms at ss_cold_1v95 and 16 us at ff_hot. xsc stays for fast ramps. With xsc in place but runb clamped to vss until 21 us, the same dead state reached 0.3 V on rt 15 ms after the ramp began at tt, 75 ms at ss_cold, 47 ms at ss_cold_1v95 and 0.56 ms at ff_hot, and then reached the working current. None of the ramps or dips run here reaches that state.
- An NMOS on runb that also pulls pg down, to shorten that leakage start. It latched partly on, with I_ref at 22 to 44 nA, and was dropped.

In the CI run of commit 0c2d173, the first with the sense, every row held at every corner, but the drift row at ff_hot read 0.304 % against 0.183 % in the CI run of commit 60ded39 (tt 0.123 against 0.109 %, ss_cold 0.117 against 0.072 %), line 0.375 against 0.439 %/V and halfbias −0.079 against −0.029 %. Copies of the drift deck at ff_hot with rt and runb saved, run on the old and the new bias alike (build, not kept), showed runb at most 17 mV during operation, so the start-up never acted, and the average V(rt) equal within 0.03 mV at 0, 27 and 70 C. The switching peaks on rt were up to 3.4 mV lower with the xsn gates on it. With the plain settings the two gave 0.304 and 0.183 %, and at reltol 1e-4 they gave 0.221 and 0.218 %, with every period within 0.002 %. At reltol 1e-4 drift at ss_cold gave 0.086 and 0.084 % and halfbias at tt −0.058 and −0.061 %, new and old. The changes of these figures are therefore the plain settings' step pattern and not the circuit. Line was not rerun at reltol 1e-4, and it stays inside the spread that an earlier note recorded for the plain settings at tt (0.28 to 0.46 %/V).

## The datasheet's start of clk_out
"Using the timer" said that clk_out starts about 43 us after the release. That was the supply bench's first clock edge in the CI run of commit 562026a (43.05 us), with the bias settled from the operating point before the release. In the CI run of commit 0c2d173 the same bench put it at 37.85 us, and the sentence named no run. A user who releases rst_n at the end of the supply ramp, as the sentence suggested, releases while the bias still settles (row bias_startup: within 1 % 34.96, 42.10 and 31.65 us from the start of a 10 us ramp at tt, ss_cold and ff_hot in that CI run), and the clock then starts later. The sentence now gives the settled figure with its run and says that a release during the settling starts the clock later. Its first version said the settling took up to the bias_startup figure after the end of the ramp, but benches/startup.sp counts that figure from the start of the ramp (the last sample outside the 1 % band), so the sentence now says so. No run was made for this change; the figures are read from the logs of that CI run. The deck comment of benches/supply.sp gave 43 us too and now gives 38 us.
