Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in hand.
They worked concrete cases through it by hand and from the kit's model files, without simulation.
A second reading of the plan later added the cases S1 to S5.
Every case below changed the design, and each names the bench or run that covers it.
The results in the first table are from the schematic, before the core was drawn. The benches were run with `signoff sim` at the corners named, and the logic cases with the Icarus testbench in rtl/tb.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and what it showed
   * - R1
     - high
     - A bias branch that stacks a PMOS diode, a cascode, a follower and V_ref needs 1.69 V at ss_cold against 1.4 V, so the loop cannot hold V_ref. Stacked-diode cascodes collapse the same way.
     - One V_SG per branch, low-voltage cascodes with a separate cascode bias, pfet_01v8_lvt mirrors. The start-up branch also starts the cascode bias.
     - ``make review`` (bias_dc), startup and line rows. bias_dc: I_ref moves 0.031 %, 0.029 % and 0.039 % from 1.4 V up at tt, ss_cold and ff_hot; line row 0.536 %/V at tt in the CI run of commit 20823bc.
   * - R2
     - high
     - The comparator's first stage rests on its rail before the clock-mode crossing but not before the compensation-mode crossing, so the two delays differ by 90 to 240 ns.
     - Precharge at four times the discharge current, held on by a timer in each sampler for about 1.4 us after the comparator falls.
     - comparator_mode bench, halfbias and line rows. comparator_mode: the two delays differ by 3.3 to 13.3 ns at 1.4, 1.8 and 1.95 V, full and half bias, three corners; halfbias row -0.012 % at tt in the CI run of commit 20823bc.
   * - R3
     - medium
     - Bypass gates driven by the bit made R fall with the code, against a search built for R rising.
     - A set bit puts its segment in series. The core drives each bypass gate through an inverter.
     - trim bench, calibrate prints the final code. trim: monotonic, steps 0.982 to 1.091 LSB over the three corners; calibrate ends at codes 57, 21 and 111 at tt, ss_cold and ff_hot.
   * - R4
     - high
     - The reference watchdog ran outside the search, so losing the radio after calibration replaced a good code.
     - Watchdogs run only during the search. ref_clk is ignored after cal_done and under trim_load.
     - Logic testbench cases with the reference stopped after cal_done and absent under trim_load. Both passed in the first behavioural testbench (55 checks), and both pass in the logic bench around the real-number model that replaced it (cases lost after cal_done and under trim_load).
   * - R5
     - low
     - A reference arriving after the 64-period timeout left a permanent error.
     - The search waits for the first reference edge while rst_n is high. cal_err flags the wait and falls at cal_done.
     - Logic testbench case with a late reference. cal_err rises at 1.81 ms, then cal_done follows with cal_err low.
   * - R6
     - medium
     - A hold node above V_thr at reset release keeps its comparator low, so precharge waits for a falling edge that never comes.
     - Hold nodes are cleared through reset. Precharge waits on the comparator level, and an unfinished compensation restarts the start sequence.
     - reset_holds bench, holds at vdd and at V_thr + 20 mV. First clk_out edge 35.1 us (holds at vdd) and 35.0 us (V_thr + 20 mV) after release at tt, and 31.0 us for both at ff_hot (limit 100 us).
   * - R7
     - medium
     - The supply budget missed the V_thr diode, the cascode bias, the sinks and the inverter crowbar current, and d_cosim logic draws nothing.
     - Every branch budgeted by its mirror ratio, switched precharge and timer currents, and a supply bench with the logic as kit cells on transistors.
     - supply row. 0.947 uA at tt against 1.8 uA, with the logic as kit cells on transistors and the four drawn leaves extracted, over the four periods from the first rising clock edge (CI run of commit 562026a). The analog core alone drew 0.768 uA at tt in an earlier supply_core run, so the logic adds about 0.18 uA (an estimate from two runs).
   * - R8
     - medium
     - Drift items summed to 0.96 %, and the compensation spreads over process to about -0.9 % at ss_cold.
     - N chosen so that 0 C and 70 C give the same frequency at tt.
     - drift row at three corners and in the mismatch run. drift row 0.069 %, 0.109 % and 0.163 % at tt, ss_cold and ff_hot, and 0.034 to 0.269 % over the ten mismatch samples, in the CI run of commit 20823bc.
   * - R9
     - medium
     - About 57 fF of resistor poly on rt leaves the uncompensated bias loop at about 16 degrees of phase margin.
     - Compensation capacitor on the loop's high-impedance node, sized in the bias_loop bench with the trim resistor's own model.
     - bias_loop row at three corners. bias_loop row 69.0, 68.7 and 69.8 degrees at tt, ss_cold and ff_hot in the CI run of commit 20823bc.
   * - S1
     - high
     - Once ref_clk is ignored nothing can time the precharge extension, and a ``#`` delay in the RTL is dropped by synthesis.
     - A current-starved timer in each sampler (idly, I_ref/4, into a 3 um MIM square and the gates of a starved inverter), started by ext and read back as done. The RTL has no delays.
     - comparator_mode bench, whole-circuit benches. The timer gives 1.38 us at tt. Every whole-circuit bench runs with it, and comparator_mode applies the same extension.
   * - S2
     - high
     - Reset released before the bias is up can store about 0 V as V_comp and stall the clock.
     - Holds stay cleared until both comparators read high, then both sides compensate.
     - reset_holds bench, empty holds with reset released at the end of the supply ramp. First clk_out edge 30.6 us after release at tt and 30.4 us at ff_hot.
   * - S3
     - high
     - A reference that gives one edge and stops, or a watchdog restart, ends in a wrong code reported as calibrated.
     - cal_done only when the chosen code counts 512 +/- 5; otherwise cal_err and a new search. A watchdog restart restarts the search too.
     - Logic testbench case with a single early reference edge. The search never reports a wrong code, and cal_done comes once the reference runs.
   * - S4
     - medium
     - The MSB is decided while the bias may still be settling.
     - The search waits 256 reference cycles after the first edge.
     - Logic testbench case with target code 68. The search ends at 68.
   * - S5
     - medium
     - Fine segments of another material than the coarse ones leave gaps at carries when the two materials skew apart.
     - All seven switched segments are res_high_po. res_generic_po sits in the fixed part, where a skew only shifts the whole curve.
     - trim bench, step at every carry. Widest step 1.091 LSB (at 63 to 64, ss_cold). The skew between the two materials only moves the fixed part, so it was not simulated separately.

Second review
-------------

The first whole circuit was read again after it had run, from its netlists and waveforms, and the changed parts of the plan were read by a reviewer with no part in it.
The cases R10 to R17 came from that round.
Unless a row says otherwise, its results are from whole-circuit or block benches in which the comparator, sampler, ramp switches and capacitor array are the extracted layout and the bias and trim resistor are the schematic, run with `signoff sim` on commit 040a020 or later.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and what it showed
   * - R10
     - high
     - The phase control did not run as kit cells on transistors. An and4 of c1, c2, done1 and done2 clocked flip-flops whose outputs ended that clock within the loop's own gate delays, and three clock or reset nets came from gates with XOR inputs. Whether the clock started depended on ngspice's largest step.
     - The phase control was rewritten so that every clock, set and reset pin sees c1, c2, done1, done2, a flip-flop output or one kept kit and/or/nor gate, and every done stays high until a later event ends it. A gate-level run in Icarus with a random transport delay per cell (0.1 to 2.4 ns, seeds 1 to 3) checks the netlist rule, pulses under 2 ns on those nets, data changes within 1 ns of a clock edge and the event order against the RTL.
     - ``make ctrl-gate-test``: seeds 2 and 3 pass with 8956 events equal to the RTL's. Seed 1 flags skip2_timer changing 0.997 ns after its clock edge and stays a listed miss. Debug decks of the supply bench showed that the stops came from ngspice's step control, not from the logic: at the default tolerances flip-flops flipped without a clock or missed one, at times that moved with the largest step, while runs with trtol 1 and chgtol 1e-17 followed the RTL's sequence: through both compensations to the start of the first ramp, 27 us after reset release, with the same events within 8 ns at a 20 ns and a 200 ns largest step (doc/design_notes.md). The first clock edge comes after that ramp, beyond the 45 us that those runs covered. With KLU in place of Sparse 1.3, a 235 us supply run at those settings went through the start and five periods from the first rising clock edge at 48.04 us; each period drew 0.944 to 0.945 uA. A run at trtol 2 and chgtol 1e-16 gave the same ten clock edges within 14 ns and the same current per period within 0.1 % in half the steps, so the logic view uses those settings and the supply bench ends within CI (supply row 0.947 uA at tt against 1.8 uA, on the four drawn leaves extracted, in the CI run of commit 562026a). supply_steps at trtol 1 and chgtol 1e-17 put the first clock edge 43.0255 us after release at a 20 ns largest step and 43.0375 us at 200 ns. At the view's trtol 2 and chgtol 1e-16, supply_steps put it at 34.7304 us at 20 ns and 43.0399 us at 200 ns: those settings are not robust to the step, and that case is a listed miss.
   * - R11
     - medium
     - Both precharge timers shared one sink, whose drain fell to vss between uses, so each timer started by sharing charge with it and ran short by an amount that moved with supply.
     - One sink per sampler (idly1, idly2), parked at vdd through a PMOS while ext is low. The sinks are fingers of the V_thr diode's unit, so the timers cannot finish before V_thr is up (doc/design_notes.md).
     - compensation bench, timer length: 0.83 us at ss_cold (1.4 V), 0.93 us at tt (1.8 V) and 1.02 us at ff_hot (1.95 V), and 0.61 to 1.67 us over the crossings.
   * - R12
     - medium
     - A timer bounded only from below lets the compensation fill the other side's ramp at ff_hot, after which every compensation restarts.
     - Precharge is exactly four mirror units (3.997 times the discharge current in bias_dc at tt). The timer runs on about I_ref/2 into a 2 um MIM square and the starved gates.
     - compensation bench at three corners, lp low and high, at code 54. The compensation takes 32 % and 39 % of the half period at ss_cold, 43 % and 52 % at tt, and 55 % and 64 % at ff_hot (limit 75 %). At ss_cold with lp set, ext rises 0.62 us after the ramp ends, precharge crossing included, against a timer of 0.84 us.
   * - R13
     - medium
     - The plan said both that precharge runs only while the comparator is high and that it stays on for a timer length after the comparator falls.
     - One order: precharge starts if the comparator is high when compensation begins, ext rises when it falls, discharge starts at done, and a comparator already low at the begin goes straight to discharge.
     - Logic testbench case with the comparator low when its compensation begins, on both sides (66 checks passed in the first behavioural testbench; the logic bench around the model keeps it as case low_at_begin). compensation bench: the order holds at three corners with lp low and high.
   * - R14
     - high
     - With the passives against the transistors the search ended at codes 124 and 13, and the mismatch spread of about 3 % (sigma) at a fixed code needed 10 % more range on either side.
     - Both. The matched mirror units went from 1/8 to 2/16, and the trim now covers R = R_t·(0.62 + 0.00709·code), 0.62 to 1.52 of R_t.
     - Crossings (doc/crossings.md): final codes 16 to 94. Mismatch run in the CI run on commit 18b9b0c: 27 C frequency at code 54 from -7.33 % to -3.15 % over ten seeds, a sigma of 1.43 %, so a three-sigma die at the crossings ends at least 12 codes from either end. trim bench: monotonic, steps 0.982 to 1.088 LSB over the corners and crossings.
   * - R15
     - medium
     - The four capacitors could not form one common-centroid array while their units sat in three leaves.
     - fogtick_capacitors, eight 29.5 um units as ramp1 ramp2 cn2 cn1 over cn1 cn2 ramp2 ramp1, with 2 um dummy strips on vss and equal m4 tracks between vss shields.
     - signoff/fogtick_capacitors.toml: LVS match, zero DRC errors, hold to ramp ratio error 0 % at three corners (limit ±0.5 %). The unit-map fault (one capacitor with three units) fails LVS.
   * - R16
     - low
     - Crossings planned before the capacitor leaf, the second timer sink and the timer window would have tested circuits that no longer exist.
     - The crossings ran after those changes, on the drawn and extracted core.
     - `make crossings` on commit 040a020. Every block worked at every crossing and no row was missed.
   * - R17
     - low
     - A results table copied by hand can fall behind the run it names.
     - scripts/results_table.tcl writes the README's table from a run's spec/values.csv and the locked limits, and names the run.
     - tests/test_results_table.tcl; the README table of the last CI run.


Third review
------------

The drawn core was read again with its configurations, netlists and pending list, and the plan's new section on the model, the logic bench and the flow was read by a reviewer with no part in it.
The cases R18 to R24 came from that round.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and what it showed
   * - R18
     - high
     - The bench run times of a CI run added up to about 160 minutes, and the model bench and the flow would add 25 to 40 more. On a machine with 2 cores that is beyond CI's 120 minutes, and on 8 cores the supply bench started 12.5 minutes into the run.
     - The supply bench is listed first. calibrate pauses at cal_done and ends 0.35 ms later, the fixed-code benches end half a period past their ninth edge, and the supply bench averages over one period from its first edge. The model bench's whole-circuit points are short fixed-code runs.
     - CI run of commit 8677503 on a fresh clone: 41 min 53 s on 8 cores, and 174.7 minutes of bench runs in all, the fault reruns included (budget 45 and 180). calibrate ended 0.35 ms after cal_done with the same codes and errors as the 6.4 ms runs, in 24.4 to 25.4 minutes each, and the supply bench took 29.3 minutes against 38 before. The sign-off starts its benches in the order of the locked rows, not of the configuration, so the supply bench still started about 7 minutes in.
   * - R19
     - high
     - The model's period left out the capacitance on the ramp node beyond the capacitor leaf and the change of V_thr/V_ref with I_ref over the trim range, each worth about half of the 1 % agreement.
     - C_ramp comes from a ramp-slope run of the ramp node with every leaf attached, and V_thr/V_ref and k_ramp are fitted against I_ref from bias runs at several codes.
     - model row in the same CI run: the largest difference between model and transistors over codes 0, 32, 64, 96 and 127 is 0.128 % at tt, 0.123 % at ss_cold and 0.278 % at ff_hot (limit 1 %). The bench prints the fitted C_ramp (3.82 pF at tt, about 9 % above the drawn 3.5 pF), V_thr/V_ref and k_ramp against I_ref, and every other parameter.
   * - R20
     - medium
     - The model had comparator edges at the crossing itself and no timer length, so its compensation was 0.7 to 1.8 us short and it took the restart path at the wrong code.
     - The model takes rising and falling delays per mode and bias and the timer length from block runs, each scaled with I_ref, and computes the compensation from them.
     - model bench, compensation share at the ends of the code range: 43.9 and 48.2 % at tt, 32.3 and 34.9 % at ss_cold, 55.4 and 63.0 % at ff_hot (model). Logic bench cases with the timer set 2 % inside and 2 % past the overrun boundary at each corner: no restart when it fits, 14 restarts in 1 ms when it does not, and the clock recovers.
   * - R21
     - medium
     - Several flip-flops clocked by c2 read held1, phase1 or the level of c1, so a c1 edge within a flip-flop's window of the c2 edge could split the state.
     - late1 alone reads held1 at the end of side 2's ramp, and late2 the mirror. A side stays held after its own ramp until the other side's ramp starts, and held is the parity of two flip-flops clocked on different events. The constraints declare the event clocks asynchronous with the separation of their events as the reason and put generated clocks on the clock gate's output and on clk_out.
     - Gate-level run with c1 and c2 within 0.9 ns of each other in both orders, 14 cases at three delay seeds: the state stays consistent and the clock goes on in every case. start1_hold and skip1_hold still sample the level of c1, at the first hold after a clear, when side 1's hold node is cleared and its comparator static. Seed 3 flags a same-clock data change 0.68 ns after a c2 edge (listed miss ctrl_gate:seed3). The later release lengthens the compensation: 49.8 % and 66.6 % of the half period at tt and 68.2 % and 86.9 % at ff_hot, lp low and high, so the 75 % window is missed at ff_hot with lp set (listed miss compensation_window:ff_hot, doc/design_notes.md). The flow's hold check on the same-clock path from clear_end1 to skip2_timer, both on done1, left 0.455 ns of slack at the fast corner and 2.210 ns at the slow one (routed, extracted, 5 % derate, flow bench run of 04:04 on the repaired netlist).
   * - R22
     - medium
     - A reference that stopped after the search had begun left a partial code with neither cal_done nor cal_err.
     - The missing-reference count runs for as long as the search does and restarts on every reference edge. At 64 periods cal_err rises, and the search restarts from the MSB when the reference returns.
     - Logic bench case with the reference stopped after the third bit and restored: cal_err rises 1.95 ms after the stop, then cal_done comes with the right code and cal_err low.
   * - R23
     - medium
     - At the logic view's step settings the first clock edge of the supply bench came 8.31 us earlier at a 20 ns largest step than at 200 ns, and where the two runs parted was not known.
     - supply_steps was rerun with the phase flip-flops, the timer nodes and the hold nodes saved, and the supply bench prints its clock frequency.
     - The runs agree on every saved event within 15 ns up to 26.98 us after release. At 26.996 us, in the 20 ns run only, four flip-flops reset by clear_n fell and one rose inside one 2.9 ns step, with none of their clock or reset inputs moving, 14 ns before c1 rose (doc/design_notes.md). The 200 ns run follows the RTL, as the tighter runs do; the 20 ns case stays listed (supply_steps:tt). In the CI run the supply bench measured 31.15 kHz over its period at code 54 (no trim search), from its first rising edge 43.04 us after release.
   * - R24
     - low
     - The resistor of res_high_po and res_generic_po cannot cancel its own first-order drift in this kit, and the README said nothing of that.
     - The datasheet states it, with each material's coefficients at the three corners from benches/review/resistor_tc.sp, and says how V_thr/V_ref takes the cancellation.
     - resistor_tc at tt, ss_cold and ff_hot (schematic): res_high_po +507 ppm/K and +1.22 ppm/K², res_generic_po +892 ppm/K and +0.84 ppm/K², the same at all three corners. Drift row at three corners and in the mismatch run.


Fourth review
-------------

The sign-off was run again on a clean clone of commit 96a2782 on another machine of the same kind, and the plan was read again with the pending list.
The cases R25 to R32 came from that round. R29 (the model's temperature and supply terms) and R31 (the drawn bias) belong to later steps of the plan and are not built yet.
Unless a row says otherwise, its results are from the schematic of the bias and trim resistor with the four drawn leaves extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and what it showed
   * - R25
     - high
     - On the other machine calibrate ran past its 40-minute time-out at all three corners and the sign-off failed after 53 minutes. The d_cosim decks ran 2.4 to 2.95 times slower there than where the README's CI time was measured.
     - Every bench's time-out is at least three times its longest run measured here, the lock lists the supply row first, so the supply bench starts first, and every deck keeps the plain step settings unless a change agreed with them.
     - CI run of commit 60ded39 on a fresh clone with an empty HOME: SIGNOFF PASS on all five configurations in 90 min 25 s on 8 cores, with 520.6 minutes of bench runs (calibrate 75.7 to 79.8 minutes at each corner, supply 52.6). The time-outs were then raised to at least three times those runs (calibrate 240, supply 160, model 65, drift 32 minutes). Step settings, solver, idle-source and window changes were compared with plain and tighter runs at tt (doc/design_notes.md). KLU with xtrtol 2, xtrtol 2 or 3 alone, device bypass, an idle reference without breakpoints and shorter measurement windows each moved a figure beyond the spread of the plain runs, and none gained more than about 1.2 times, so the bench-time budget stays a listed miss (ci_budget:bench_time).
   * - R26
     - high
     - `make sim` stopped on a fresh clone because it did not build the layouts it simulates, and where it ran it printed nothing for up to 50 minutes.
     - sim, review, plots and datasheet-plots depend on the layouts. calibrate pauses every 0.5 ms to print the simulated time and the trim code, and scripts/sim.tcl shows those lines and ends with the code, the error and the calibration time.
     - `make sim` on a fresh clone of commit 60ded39 with an empty HOME, beside a CI run: it built the logic and the four layouts, printed the simulated time and the trim code every 0.5 ms, and ended after 80 minutes with code 47, an error of +0.039 % and a calibration time of 4.577 ms. The progress lines came 6 to 11 minutes apart rather than once a minute, which is listed (sim:progress).
   * - R27
     - medium
     - Since the R21 repair a side's precharge waits for the other comparator to fall, and the compensation took 86.9 % of the half period at ff_hot with lp set.
     - The release at a side's own ramp end was tried three times (doc/design_notes.md). At the logic view's step settings two versions stopped the kit-cell clock through ngspice's step control, and at trtol 1 and chgtol 1e-17 the first version followed the RTL but took twice the supply bench's time, so the present release stays. The timer sinks went from five to ten fingers of the V_thr diode's unit instead, which halves the timer. The compensation bench is binding, with rows of our own at 75 % (compensation_share, compensation_share_lp).
     - compensation rows in the CI run of commit 60ded39: 36.5, 28.5 and 46.8 % at tt, ss_cold and ff_hot with full bias and 53.7, 41.7 and 66.3 % with lp set (limit 75 %). Review bench compensation_ends at codes 0 and 127: at most 66.5 % (ff_hot, code 127, lp set). halfbias at tt −0.029 % and at ss_cold −0.023 %, line at tt 0.439 %/V, supply at tt 1.009 uA with the clock running (runs with the ten-finger sinks before commit 07465a2, doc/design_notes.md).
   * - R28
     - low
     - The crossings were recorded on the logic before the R21 repair.
     - The crossings were rerun on the present logic and drawn leaves, and again after the timer change for every bench but calibrate.
     - doc/crossings.md. Every block works at every crossing. The largest compensation share is 56.7 % (ff_hot_rc_high, code 127, lp set) against 74.2 % with the five-finger sinks. calibrate at the crossings is from commit 1cf8d52 and is listed (crossings:calibrate).
   * - R30
     - low
     - `make model-sweep` and `make datasheet-plots` had never run as whole targets.
     - Both ran whole, and the plot targets name gnuplot, which they need.
     - `make model-sweep` first stopped at its plot step because gnuplot was not installed, and passed once Debian's gnuplot-nox was. On commit 4423066 it ran whole in 15 s and redrew the model's curve against code. `make datasheet-plots` ran whole on commit c8aa0b2 in 49.5 minutes and every step passed. Its rerun on the ten-finger circuit drew the drift, line and start-up curves of the datasheet and was ended during its supply bench to leave the cores to CI, so the supply-current curve is from the first run.
   * - R32
     - medium
     - The model bench's compensation share came from a closed form that started at the ramp end and left out the release, about 10 points of the half period below the transistors' at ff_hot.
     - The share comes from the RTL's events around the model with lp low and high, the release delay and two hold steps are fitted from the slope runs, and the whole-circuit runs measure the transistors' share beside it.
     - model bench runs on the circuit of commit c8aa0b2 (five-finger timer sinks), lp low, model against transistors at codes 0 and 127: 47.6 and 52.2 % against 49.8 and 50.4 % at tt, 32.2 and 34.8 % against 38.9 and 37.3 % at ss_cold, 63.1 and 71.7 % against 68.4 and 69.9 % at ff_hot; at code 64 with lp set 65.6 against 66.3 %, 44.0 against 51.6 % and 89.2 against 89.7 %. They agree within 3 points at tt only (largest gaps 2.2, 7.7 and 5.3 points), because the model scales every delay as 1/I_ref while the transistors' delays shrink less at high current, and the gap is listed (model_share:gap). In the CI run of commit 60ded39, with the ten-finger sinks, the largest gaps were 4.95, 4.10 and 9.46 points at tt, ss_cold and ff_hot, the model reading high at the upper codes (57.1 against 47.6 % at ff_hot and code 127, lp low), while its frequency stayed within 0.111, 0.246 and 0.386 % of the transistors' (limit 1 %).


Found after the fourth review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and what it showed
   * - R33
     - high
     - After a 10 ms supply ramp the bias stayed off at every corner.
     - A DC sense keeps the start-up on until the loop carries its working current.
     - Row bias_startup_ramps: 0 % at three corners and four crossings.
   * - R34
     - low
     - The datasheet gave the clock's start without its run or the bias settling.
     - It gives 38 us at tt with the bias settled, later during settling.
     - Supply bench log, CI run of commit 0c2d173: 37.85 us.
