# Crossings

The three CI corners pair process, temperature and supply in one way only. The crossings pair them the other ways that the specification's ranges allow, and were run once, outside CI, on the final schematics of the bias and the trim resistor and the drawn, extracted comparator, sampler, ramp switches and capacitor array.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_1v95 | ss | 1.95 V | 0 C | high |
| ff_hot_1v4 | ff | 1.4 V | 70 C | low |
| ss_cold_rc_low | ss | 1.4 V | 0 C | low |
| ff_hot_rc_high | ff | 1.95 V | 70 C | high |

Every figure below comes from `signoff sim` runs of the crossing logs that `make crossings` writes, made in a working copy of commit 1cf8d52 (the logic, the drawn leaves and the benches of this release) on 2026-12-24, with the control logic as RTL through d_cosim. The corners are defined in signoff/crossings/fogtick.toml, and each bench ran with `--samples 0`. The logs stay in build/crossings. Every figure is from the schematic of the bias and trim resistor with the four drawn leaves extracted.

## Results

Every block kept working at every crossing, and no row was missed. The compensation at ff_hot_rc_high with lp set came within 0.8 points of the 75 % window.

| Bench | Figure | ss_cold_1v95 | ff_hot_1v4 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| calibrate | final code | 21 | 85 | 94 | 15 |
| calibrate | freq_err_pct (limit ±1 %) | +0.448 | +0.011 | +0.273 | +0.614 |
| calibrate | cal_time_ms (limit 6 ms) | 4.863 | 4.586 | 4.478 | 4.903 |
| startup | settle_us (limit 200 us) | 37.9 | 34.3 | 34.7 | 38.4 |
| bias_loop | phase_margin_deg (limit 45) | 72.4 | 71.7 | 67.9 | 76.3 |
| comparator_mode | delay difference between modes, full bias (ns) | 11.8 | 5.6 | 12.8 | 5.1 |
| comparator_mode | delay difference between modes, half bias (ns) | 20.2 | 8.1 | 21.8 | 7.6 |
| compensation | share of the half period at code 54, lp low and high (%, window 75) | 45.7, 62.4 | 50.8, 64.9 | 44.4, 63.3 | 59.2, 74.2 |
| compensation | timer (us) | 1.07 | 0.74 | 0.57 | 1.56 |
| trim | steps (LSB) | 0.991 to 1.050 | 0.984 to 1.079 | 0.982 to 1.088 | 0.991 to 1.047 |

The compensation shares are larger than those recorded on the logic of commit 040a020 (41.0 and 49.3 % up to 53.2 and 59.1 %), because a side's precharge now starts when the other side's ramp starts instead of at the end of its own ramp.

## Trim margin

The final codes span 15 to 94. The mismatch run (drift_mismatch, ten fixed seeds at tt, in the CI run on commit 18b9b0c, same analog design) spreads the 27 C frequency at code 54 from -7.33 % to -3.15 % against -4.94 % for the nominal run, a sigma of 1.43 %. Three sigma then moves R by about 4.3 %, which is about 4.3 codes at code 15 and 7.6 codes at code 94. The worst die at the crossings would then end near code 11 and code 102, at least 11 codes from either end of the trim.

The delay difference between the modes at half bias reaches 21.8 ns at ss_cold_rc_low, close to the 23 ns planned for it. The halfbias row at tt stays far inside its limit, but this difference is where the slow corners have the least room.
