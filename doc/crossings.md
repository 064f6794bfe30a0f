# Crossings

The three CI corners pair process, temperature and supply in one way only. The crossings pair them the other ways that the specification's ranges allow, and were run once, outside CI, on the final schematics of the bias and the trim resistor and the drawn, extracted comparator, sampler, ramp switches and capacitor array.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_1v95 | ss | 1.95 V | 0 C | high |
| ff_hot_1v4 | ff | 1.4 V | 70 C | low |
| ss_cold_rc_low | ss | 1.4 V | 0 C | low |
| ff_hot_rc_high | ff | 1.95 V | 70 C | high |

The figures below come from `signoff sim` runs of the crossing logs that `make crossings` writes, with the control logic as RTL through d_cosim, on 2026-12-24. trim, comparator_mode and compensation ran in a working copy whose circuit equals commit 07465a2 (ten-finger timer sinks), and compensation_ends ran on commit 4423066, which adds that bench. startup, startup_ramps and bias_loop ran on 2026-12-25 in a working copy with the DC start-up sense of fogtick_bias, whose I_ref in the working state is unchanged. The calibrate rows are from the earlier run in a working copy of commit 1cf8d52, with the same logic and drawn leaves but five-finger timer sinks, and were not rerun after the timer change. The corners are defined in signoff/crossings/fogtick.toml, and each bench ran with `--samples 0`. The logs stay in build/crossings. Every figure is from the schematic of the bias and trim resistor with the four drawn leaves extracted.

## Results

Every block kept working at every crossing, and no row was missed. The largest compensation share at a crossing is 56.7 % of the half period (ff_hot_rc_high, code 127, lp set), against the 75 % window.

| Bench | Figure | ss_cold_1v95 | ff_hot_1v4 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| calibrate (commit 1cf8d52) | final code | 21 | 85 | 94 | 15 |
| calibrate (commit 1cf8d52) | freq_err_pct (limit ±1 %) | +0.448 | +0.011 | +0.273 | +0.614 |
| calibrate (commit 1cf8d52) | cal_time_ms (limit 6 ms) | 4.863 | 4.586 | 4.478 | 4.903 |
| startup | settle_us (limit 200 us) | 38.2 | 34.1 | 35.0 | 38.4 |
| startup_ramps | iref_dev_pct after ramps of 1 us to 1 s and dips (limit 1 %) | 0 | 0 | 0 | 0 |
| bias_loop | phase_margin_deg (limit 45) | 70.2 | 69.4 | 65.5 | 74.3 |
| comparator_mode | delay difference between modes, full bias (ns) | 11.8 | 5.6 | 12.8 | 5.1 |
| comparator_mode | delay difference between modes, half bias (ns) | 20.2 | 8.1 | 21.8 | 7.6 |
| compensation | share of the half period at code 54, lp low and high (%, window 75) | 33.9, 49.2 | 36.6, 52.2 | 33.7, 52.0 | 41.1, 56.4 |
| compensation | timer (us) | 0.58 | 0.40 | 0.32 | 0.82 |
| compensation_ends | share at code 0, lp low and high (%) | 33.8, 50.2 | 37.0, 54.4 | 35.5, 54.0 | 39.5, 54.8 |
| compensation_ends | share at code 127, lp low and high (%) | 34.0, 49.2 | 36.7, 52.6 | 33.1, 53.0 | 42.4, 56.7 |
| trim | steps (LSB) | 0.991 to 1.050 | 0.984 to 1.079 | 0.982 to 1.088 | 0.991 to 1.047 |

With five-finger timer sinks the compensation at code 54 took up to 59.2 and 74.2 % (ff_hot_rc_high, lp low and high), because a side's precharge starts when the other side's ramp starts and then lasts about five times the fall and the timer. The ten-finger sinks halve the timer. At the three CI corners the review bench compensation_ends gives 36.0, 55.0 % (code 0) and 36.0, 53.5 % (code 127) at tt, 29.1, 43.2 % and 29.1, 41.6 % at ss_cold, and 47.7, 65.4 % and 48.2, 66.5 % at ff_hot, lp low and high, on commit 4423066.

## Trim margin

The final codes span 15 to 94. The mismatch run (drift_mismatch, ten fixed seeds at tt, in the CI run on commit 18b9b0c, same analog design) spreads the 27 C frequency at code 54 from -7.33 % to -3.15 % against -4.94 % for the nominal run, a sigma of 1.43 %. Three sigma then moves R by about 4.3 %, which is about 4.3 codes at code 15 and 7.6 codes at code 94. The worst die at the crossings would then end near code 11 and code 102, at least 11 codes from either end of the trim.

The delay difference between the modes at half bias reaches 21.8 ns at ss_cold_rc_low, close to the 23 ns planned for it. The halfbias row at tt stays far inside its limit, but this difference is where the slow corners have the least room.
