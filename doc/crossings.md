# Crossings

The three CI corners pair process, temperature and supply in one way only. The crossings pair them the other ways that the specification's ranges allow, and were run once, outside CI, on the final schematics of the bias and the trim resistor and the drawn, extracted comparator, sampler, ramp switches and capacitor array.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_1v95 | ss | 1.95 V | 0 C | high |
| ff_hot_1v4 | ff | 1.4 V | 70 C | low |
| ss_cold_rc_low | ss | 1.4 V | 0 C | low |
| ff_hot_rc_high | ff | 1.95 V | 70 C | high |

Every figure below comes from `make -j5 crossings` on a fresh clone of commit 040a020, with the control logic of that commit as RTL through d_cosim. The corners are defined in signoff/crossings/fogtick.toml, and each bench ran through `signoff sim` with `--samples 0`. The logs stay in build/crossings, with a summary in build/crossings/summary.txt.

## Results

Every block kept working at every crossing, and no row was missed.

| Bench | Figure | ss_cold_1v95 | ff_hot_1v4 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| calibrate | final code | 22 | 85 | 94 | 16 |
| calibrate | freq_err_pct (limit ±1 %) | −0.453 | +0.078 | +0.283 | −0.257 |
| calibrate | cal_time_ms (limit 6 ms) | 4.845 | 4.599 | 4.467 | 4.874 |
| startup | settle_us (limit 200 us) | 37.9 | 34.3 | 34.7 | 38.4 |
| bias_loop | phase_margin_deg (limit 45) | 72.4 | 71.7 | 67.9 | 76.3 |
| comparator_mode | delay difference between modes, full bias (ns) | 11.8 | 5.6 | 12.8 | 5.1 |
| comparator_mode | delay difference between modes, half bias (ns) | 20.2 | 8.1 | 21.8 | 7.6 |
| compensation | share of the half period at code 54, lp low and high (%) | 41.0, 49.3 | 45.2, 51.9 | 38.8, 48.0 | 53.2, 59.1 |
| compensation | timer (us) | 1.13 | 0.81 | 0.61 | 1.67 |
| trim | steps (LSB) | 0.991 to 1.050 | 0.984 to 1.079 | 0.982 to 1.088 | 0.991 to 1.047 |

## Trim margin

The final codes span 16 to 94. The mismatch run (drift_mismatch, ten fixed seeds at tt, in the CI run on commit 18b9b0c, same analog design) spreads the 27 C frequency at code 54 from -7.33 % to -3.15 % against -4.94 % for the nominal run, a sigma of 1.43 %. Three sigma then moves R by about 4.3 %, which is 4.3 codes at code 16 and 7.6 codes at code 94. The worst die at the crossings would then end near code 12 and code 102, at least 12 codes from either end of the trim.

The delay difference between the modes at half bias reaches 21.8 ns at ss_cold_rc_low, close to the 23 ns planned for it. The halfbias row at tt stays far inside its limit, but this difference is where the slow corners have the least room.
