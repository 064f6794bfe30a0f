# Fogtick datasheet

Fogtick is a 32.768 kHz RC wake-up timer for SKY130 that needs no crystal. At every power-up it trims a 7-bit reference resistor against the radio's 1.048576 MHz clock and then runs on its own, with the radio off. Two MIM ramp capacitors are charged in turn by I_ref = V_ref/R, and each half period ends when a ramp reaches a threshold that its own comparator sampled during the previous half period. The comparator's delay and offset therefore drop out of the period, which is set by R, C and the ratio V_thr/V_ref:

    T = 2 · (C_ramp / k_ramp) · R(code, T) · V_thr / V_ref

The IP is one supply domain of 1.4 to 1.95 V and takes about 1.02 uA at 1.8 V (supply bench at tt in the CI run of commit 0c2d173).

## Using the timer

After power-up, hold rst_n low until the supply is up, then release it with ref_clk running. Both hold capacitors are then compensated once, and clk_out starts about 38 us after the release at tt once the bias has settled (the supply bench's first clock edge, 37.85 us after the release in the CI run of commit 0c2d173: settled supply, stored code 54, whole circuit with extracted leaves and schematic bias), and later when rst_n is released while the bias still settles. After a 10 us supply ramp the bias current is within 1 % of its final value by the bias_startup figure of the results below, counted from the start of the ramp. The search trims clk_out over the next 4.5 to 5 ms. cal_done rises when the code has been chosen. From then on clk_out runs at 32.768 kHz within the accuracy below, ref_clk is ignored and the radio can be switched off. A system that has stored the code of an earlier calibration can drive it on trim_in with trim_load high at reset release. The search is then skipped, ref_clk is ignored and cal_done is high at once.

cal_err tells the system that the calibration cannot finish. It rises when no reference edge has come within 64 oscillator periods of reset release, or of the last reference edge while the search runs, and when the oscillator has stopped during the search (no period within 4096 reference cycles), after which the phase control starts again from its reset state. The search restarts from its first bit when the reference returns, and cal_err falls at cal_done. A code that would miss the target by more than 5 counts is never reported as calibrated.

lp halves the comparators' bias current. The period moves by less than 0.5 % when it does.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.95 V, one supply for the analog core and the logic |
| rst_n | in | Active low. Its release starts the calibration |
| ref_clk | in | 1.048576 MHz from the radio, needed only until cal_done |
| trim_load | in | High at reset release to use trim_in instead of searching |
| trim_in[6:0] | in | Stored code |
| lp | in | Halves the comparator bias current |
| clk_out | out | 32.768 kHz after calibration |
| cal_done | out | The code is chosen (or loaded) |
| cal_err | out | No reference yet, reference lost during the search, or oscillator stopped |
| trim[6:0] | out | Code in use, to be stored by the system |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.4 | 1.8 | 1.95 | V |
| Temperature | 0 | 27 | 70 | C |
| ref_clk frequency during calibration | | 1.048576 | | MHz |
| Supply ramp time, 0 V to vdd | 0.001 | | 1000 | ms |

The bias was shown to start after linear supply ramps of 1 us, 10 us, 1 ms, 10 ms, 100 ms and 1 s, after a 100 us dip to 0.6 V and after a slide to 1.0 V and back over 2 s, each time within 1 % of the current it reaches after the 10 us ramp (row bias_startup_ramps of our own, schematic bias and trim resistor at code 54, 0 % in the CI run of commit 0c2d173 at the three corners and in `signoff sim` runs at the four crossings of doc/crossings.md). Ramps slower than 1 s were not simulated.

## Electrical characteristics

The table is written by scripts/results_table.tcl from the values of one sign-off run, which it names. The three corners are tt (1.8 V, 27 C), ss_cold (ss devices, high R and C, 1.4 V, 0 C) and ff_hot (ff devices, low R and C, 1.95 V, 70 C). The Netlist column says what the run simulated. In every whole-circuit bench the comparators, samplers, ramp switches and capacitor array are the extracted layout and the bias and trim resistor are the schematic, and the sign-off labels such a figure "schematic".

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

## Accuracy after calibration

The search ends at the code whose count of reference cycles over 16 periods is nearest 512. What remains has three parts:

| Part | Size | Note |
|---|---|---|
| Trim step | half of 0.00709 / (0.62 + 0.00709 · code) | 0.57 % at code 0, 0.42 % at code 32, 0.23 % at code 127 |
| Count resolution | 1 count in 512, 0.20 % | can pick the farther of two neighbouring codes when they are within one count of equal |
| Residual delay | 3 to 22 ns of 15.26 us, up to 0.14 % | the difference between the comparator's rising delay in clock and compensation mode |

The worst case over the code range is at code 0, where the parts add to 0.91 %. At the codes that the corners reach (21 to 85 in the last runs) the sum is at most 0.80 %.

## Temperature drift and the resistors

The specification asks for a trim resistor of res_high_po and res_generic_po in series, sized so that their first-order drifts cancel. In this kit's models no such pair exists, because both materials rise with temperature. A series string has the weighted mean of its parts' coefficients, so it always rises by at least the smaller one. The coefficients below come from benches/review/resistor_tc.sp (both devices as drawn in the trim resistor, swept from 0 to 70 C, schematic, `signoff sim ... resistor_tc` at each corner):

| Material | R at 27 C | TC1 (ppm/K) | TC2 (ppm/K²) |
|---|---|---|---|
| res_high_po, 0.35 x 725.8 um | 723.1 kΩ (tt), 796.3 kΩ (ss_cold), 637.8 kΩ (ff_hot) | +507 at all three corners | +1.22 |
| res_generic_po, 0.33 x 147.2 um | 25.9 kΩ (tt), 32.5 kΩ (ss_cold), 20.9 kΩ (ff_hot) | +892 at all three corners | +0.84 |

We keep both materials, with res_generic_po in the fixed part only (about 1 % of R), and move the cancellation into the threshold instead. V_thr is taken from a second diode device at about three times the current density of the one that sets V_ref, so V_thr = V_ref − n·V_T·ln N falls faster with temperature than V_ref, and V_thr/V_ref has a negative coefficient of about the resistor's size. N was chosen so that 0 C and 70 C give the same frequency at tt. The drift row of the table above gives what is left at each corner and in the mismatch run.

## Period jitter

ngspice's devices make no noise in a transient run, so the jitter is an estimate from two .noise runs (benches/review/jitter.sp, schematic bias and trim, drawn comparator as extracted, `signoff sim` at tt on the sources of commit 859d0e4) and the sampled kT/C noise of the hold and ramp capacitors. Each half period holds two comparator decisions (the sample of V_comp and the crossing), two sampled capacitors and one ramp charged by a noisy current.

| Contribution per half period | rms |
|---|---|
| Comparator, 139 uV at its input over its own band, two decisions | 6.9 ns |
| kT/C of the hold and ramp capacitors | 1.7 ns |
| Ramp current noise over 15.26 us, from 1 Hz up | 5.0 ns |
| Period jitter, two half periods | 12.2 ns (400 ppm of a period) |

The same estimate gives 11.6 ns at ss_cold and 14.1 ns at ff_hot, where the comparator's gain is lower.

Over a wake-up interval of N periods the white part of this grows as the square root of N, so a 1 s interval (32 768 periods) carries about 2.2 us of it, 2.2 ppm. The flicker noise of the mirrors adds a slow wander that this estimate does not separate.

## Curves

![Frequency against trim code](plots/model_freq_code.png)

Frequency against trim code at the three corners, from the real-number model (lines, every code) and from whole-circuit transistor runs at codes 0, 32, 64, 96 and 127 (points). The model lines are drawn by `make model-sweep`, run whole on commit 4423066 in 15 s, from the parameter files that the model bench fitted (tests/cases/model_*.params, each naming its run on the circuit of commit c8aa0b2, with five-finger timer sinks), and the transistor points come from the same model bench runs, which put the model within 0.13 %, 0.12 % and 0.28 % of the transistors at tt, ss_cold and ff_hot.

![Frequency against temperature](plots/freq_temp.png)

![Frequency against supply](plots/freq_supply.png)

Frequency change at the fixed code 54 against temperature at the three corners (each at its own supply) and against supply at tt, from the drift and line benches on transistors (whole circuit, extracted leaves, schematic bias and trim), run by `make datasheet-plots` in a working copy with the circuit of commit 07465a2 and drawn by scripts/plot_drift.gp from the runs' logs. Those runs gave a drift of 0.109, 0.072 and 0.183 % at tt, ss_cold and ff_hot and a line sensitivity of 0.439 %/V at tt.

![Calibrated frequency against temperature, model](plots/model_freq_temp.png)

![Calibrated frequency against supply, model](plots/model_freq_supply.png)

The same over the whole ranges at each corner's calibrated code, from the real-number model with the parameters that its bench fitted at each corner (`make model-sweep`, parameter files tests/cases/model_*.params, each naming its run). Against whole-circuit runs at tt and code 54 the model is within 0.17 % from 0 to 70 C and within 0.21 % from 1.4 to 1.95 V, but it moves by +0.24 % from 0 to 70 C where the transistors move by +0.02 %, and it is flat against supply where the transistors rise by 0.29 %. The transistor curves above are the ones to trust for drift and line.

![Bias start-up](plots/startup.png)

The bias current after a 10 us supply ramp at the three corners, from benches/startup.sp (schematic bias and trim at code 54), drawn on commit 0c2d173 by the start-up steps of `make datasheet-plots` (the three startup runs and scripts/plot_startup.gp).

![Supply current](plots/supply_current.png)

Supply current over one clock period at tt and code 54, with the control logic as kit cells on transistors beside the analog core (log scale). The baseline is the analog core and the logic's leakage, and the spikes are the logic's edges at the ramp ends, compensations and timers. This curve is from the whole run of `make datasheet-plots` on commit c8aa0b2 (49.5 minutes, every step passed), whose plot was identical to the one drawn from the CI run of commit 8677503, which averaged 0.963 uA over this period. It predates the ten-finger timer sinks, which add about 45 nA. The target's rerun on the present circuit was ended during its supply bench to leave the cores to CI, so the supply curve was not redrawn.

## Layout

The comparators, the sampler and ramp switches and the capacitor array are drawn in Magic from the kit's device generators. The capacitor array holds the two ramp and two hold capacitors as eight 29.5 um MIM units in a common-centroid arrangement, about 130 by 90 um. The bias, the trim resistor and the control logic are not drawn.
