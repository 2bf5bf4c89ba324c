# Corner crossings

Written by `make record-crossings` on 2026-12-22. Generated file: rerun the target to renew it.

We ran the shortest testbench of each block once at the crossings of the corner ranges that the three locked corners leave out, and then the gain and rejection benches of both channels. The block figures come from the schematic netlists, the gain figures from the schematic with the extracted IF chain, as in the rows. They are not a sign-off and were run outside CI.

Commands: `signoff sim bench/crossings/subtank.toml bias_start lna_ac if_block servo offset --corner ss_hot_low,ff_hot_low,ss_best_passives,ff_worst_passives_cold,ff_worst_passives --out build/crossings/record -j 2 --schematic` and `signoff sim bench/crossings/subtank.toml rf_ch1 rf_ch2 --corner ss_hot_low,ff_hot_low,ss_best_passives,ff_worst_passives_cold,ff_worst_passives --out build/crossings/rf -j 10`.

| Crossing | Process | VDD (V) | Temperature (C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 70 | wcs | wcs | wcs |
| ff_hot_low | ff | 1.08 | 70 | bcs | bcs | bcs |
| ss_best_passives | ss | 1.08 | 0 | bcs | bcs | bcs |
| ff_worst_passives_cold | ff | 1.32 | 0 | wcs | wcs | wcs |
| ff_worst_passives | ff | 1.32 | 70 | wcs | wcs | wcs |

A range (low..high) is a figure that a run printed more than once, such as the 30 mismatch samples of offset or the normal and fast modes of servo. Its worse end is judged against the limit.

## bias: bias_start

| Figure | Limit | ss_hot_low | ff_hot_low | ss_best_passives | ff_worst_passives_cold | ff_worst_passives |
|---|---|---|---|---|---|---|
| iref_final |  | 5.676e-06 | 7.345e-06 | 5.957e-06 | 6.007e-06 | 6.832e-06 |
| ilna_final |  | 7.116e-06 | 9.095e-06 | 7.827e-06 | 7.628e-06 | 8.433e-06 |
| imix_final |  | 2.96e-05 | 3.93e-05 | 3.342e-05 | 2.88e-05 | 3.199e-05 |
| ref_ramp |  | 1.715e-05 | 1.677e-05 | 1.735e-05 | 1.693e-05 | 1.667e-05 |
| ref_enable |  | 3.027e-05 | 3.017e-05 | 3.026e-05 | 3.022e-05 | 3.019e-05 |
| lna_ramp |  | 1.671e-05 | 1.682e-05 | 1.675e-05 | 1.678e-05 | 1.68e-05 |
| lna_enable |  | 3.065e-05 | 3.042e-05 | 3.038e-05 | 3.055e-05 | 3.055e-05 |
| mix_ramp |  | 1.44e-05 | 1.342e-05 | 1.529e-05 | 1.104e-05 | 1.166e-05 |
| mix_enable |  | 3.081e-05 | 3.025e-05 | 3.068e-05 | 3.039e-05 | 3.037e-05 |
| ref_alive |  | 3.022e-05 | 3.012e-05 | 3.022e-05 | 3.017e-05 | 3.013e-05 |
| lna_alive |  | 3.022e-05 | 3.013e-05 | 3.02e-05 | 3.011e-05 | 3.011e-05 |
| mix_alive |  | 3.006e-05 | 3.007e-05 | 3.007e-05 | 3.006e-05 | 3.006e-05 |
| ref_start_us |  | 0.2738 | 0.1735 | 0.2625 | 0.216 | 0.1863 |
| lna_start_us |  | 0.6482 | 0.4179 | 0.3784 | 0.5476 | 0.5527 |
| mix_start_us |  | 0.8128 | 0.2539 | 0.6764 | 0.3926 | 0.3683 |
| start_us | at most 2 (row bias_start) | 0.8128 (held) | 0.4179 (held) | 0.6764 (held) | 0.5476 (held) | 0.5527 (held) |
| alive_checks_s |  | 9.05e-05 | 9.032e-05 | 9.048e-05 | 9.033e-05 | 9.03e-05 |

## lna: lna_ac

| Figure | Limit | ss_hot_low | ff_hot_low | ss_best_passives | ff_worst_passives_cold | ff_worst_passives |
|---|---|---|---|---|---|---|
| gm_lna_ms |  | 1.663 | 2.081 | 2.026 | 1.859 | 1.846 |
| id_lna_ua |  | 100.2 | 138.1 | 108.4 | 97.33 | 116.8 |
| gm_casc_ms |  | 1.27 | 1.556 | 1.464 | 1.296 | 1.36 |
| gm_mix_ms |  | 0.3971 | 0.4561 | 0.4864 | 0.4127 | 0.3967 |
| id_mix_ua |  | 21.08 | 26.79 | 24.16 | 19.79 | 21.61 |
| drain_lna_mv |  | 211.8 | 220.8 | 177.3 | 215.1 | 256.3 |
| tank_dc_mv |  | 444.8 | 510 | 420.6 | 784.1 | 777.5 |
| vrep_mv |  | 441.7 | 505.2 | 418 | 780.6 | 773.5 |
| g1_db |  | 7.127 | 7.639 | 3.946 | 6.718 | 7.114 |
| g1_other_db |  | -24.03 | -22.97 | -23.04 | -22.58 | -23.08 |
| f1_peak_mhz |  | 2410 | 2410 | 2411 | 2410 | 2410 |
| rej1_db | at least 30 (row rejection_ch1) | 31.16 (held) | 30.61 (held) | 26.98 (missed) | 29.3 (missed) | 30.2 (held) |
| g2_db |  | 6.952 | 7.716 | 4.063 | 6.548 | 6.893 |
| g2_other_db |  | -40.76 | -44.16 | -42.12 | -36.32 | -39.32 |
| f2_peak_mhz |  | 2470 | 2470 | 2471 | 2470 | 2470 |
| rej2_db | at least 30 (row rejection_ch2) | 47.71 (held) | 51.87 (held) | 46.19 (held) | 42.87 (held) | 46.21 (held) |

## mixer and detector: if_block

| Figure | Limit | ss_hot_low | ff_hot_low | ss_best_passives | ff_worst_passives_cold | ff_worst_passives |
|---|---|---|---|---|---|---|
| inc |  | 8.089e-13 | 1.313e-12 | 1.125e-12 | 7.474e-13 | 8.398e-13 |
| ins |  | 4.988e-11 | 4.927e-11 | 4.935e-11 | 4.968e-11 | 4.98e-11 |
| mixc |  | -1.181e-10 | -1.387e-10 | -1.447e-10 | -1.204e-10 | -1.189e-10 |
| mixs |  | 1.611e-11 | 2.504e-11 | 3.032e-11 | 1.521e-11 | 1.365e-11 |
| outc |  | -4.846e-09 | -6.856e-09 | -8.74e-09 | -8.436e-09 | -6.372e-09 |
| outs |  | -4.949e-09 | -4.528e-09 | -6.434e-09 | -8.845e-09 | -5.919e-09 |
| loc |  | -1.916e-10 | -2.928e-10 | -2.914e-10 | -2.493e-10 | -2.428e-10 |
| los |  | 9.071e-11 | 1.904e-10 | 1.72e-10 | 9.509e-11 | 1.008e-10 |
| ldc |  | -3.832e-10 | -5.857e-10 | -5.828e-10 | -4.987e-10 | -4.856e-10 |
| lds |  | 1.814e-10 | 3.807e-10 | 3.439e-10 | 1.902e-10 | 2.015e-10 |
| out_dc |  | 0.0001219 | -0.0002408 | -0.0003075 | -0.0005166 | -0.0003757 |
| det_before |  | 0.001528 | 0.001384 | 0.001123 | 0.002232 | 0.001793 |
| det_after |  | 0.001687 | 0.001926 | 0.004419 | 0.005843 | 0.00242 |
| dropp |  | 0.2493 | 0.2728 | 0.2305 | 0.2289 | 0.2598 |
| dropn |  | 0.2493 | 0.2728 | 0.2305 | 0.2289 | 0.2598 |
| conv_gain_db |  | 42.85 | 44.44 | 46.84 | 47.82 | 44.84 |
| mixer_gain_db |  | 7.562 | 9.126 | 9.529 | 7.753 | 7.615 |
| chain_gain_db |  | 35.29 | 35.31 | 37.31 | 40.06 | 37.23 |
| lo_residue_mv |  | 1.413 | 2.329 | 2.256 | 1.779 | 1.752 |
| lo_residue_diff_mv | below 5 (aim) | 2.827 (held) | 4.657 (held) | 4.511 (held) | 3.558 (held) | 3.505 (held) |
| det_step_mv |  | 0.158 | 0.5412 | 3.297 | 3.612 | 0.6277 |
| if_amp_mv |  | 46.17 | 54.78 | 72.35 | 81.48 | 57.98 |
| if_dc_mv |  | 0.1219 | -0.2408 | -0.3075 | -0.5166 | -0.3757 |
| headroom_mv | above 0 (aim) | 176.7 (held) | 46.54 (held) | 256.3 (held) | 157.1 (held) | 70.32 (held) |
| load_drop_mv |  | 249.3 | 272.8 | 230.5 | 228.9 | 259.8 |
| gm_mix_ms |  | 0.4193 | 0.5037 | 0.5046 | 0.4302 | 0.4284 |
| id_mix_ua |  | 22.52 | 30.17 | 25.37 | 20.76 | 23.54 |

## ifchain: servo

| Figure | Limit | ss_hot_low | ff_hot_low | ss_best_passives | ff_worst_passives_cold | ff_worst_passives |
|---|---|---|---|---|---|---|
| fc |  | 3.261e+05..2.218e+06 | 6.326e+05..3.748e+06 | 7.34e+05..4.06e+06 | 6.453e+05..4.496e+06 | 4.544e+05..3.326e+06 |
| fu |  | 3.77e+05..2.576e+06 | 7.006e+05..4.215e+06 | 8.339e+05..4.691e+06 | 7.578e+05..5.412e+06 | 5.282e+05..3.925e+06 |
| phu |  | -95.58..-90.91 | -96.98..-91.5 | -99.41..-92.36 | -106.2..-93.08 | -100.1..-91.7 |
| hp_corner_khz | 200 to 1000 (row servo_corner) | 326.1 (held) | 632.6 (held) | 734 (held) | 645.3 (held) | 454.4 (held) |
| phase_margin_deg | at least 60 (row servo_stability) | 84.42 (held) | 83.02 (held) | 80.59 (held) | 73.8 (held) | 79.93 (held) |
| fast_corner_khz |  | 2218 | 3748 | 4060 | 4496 | 3326 |
| margin_normal_deg |  | 89.09 | 88.5 | 87.64 | 86.92 | 88.3 |
| margin_fast_deg |  | 84.42 | 83.02 | 80.59 | 73.8 | 79.93 |
| passband_db |  | 37.08 | 36.54 | 39.03 | 42.12 | 38.61 |

## ifchain: offset

| Figure | Limit | ss_hot_low | ff_hot_low | ss_best_passives | ff_worst_passives_cold | ff_worst_passives |
|---|---|---|---|---|---|---|
| null |  | -0.02514..0.03136 | -0.02332..0.03091 | -0.02322..0.03135 | -0.02569..0.02494 | -0.02492..0.02749 |
| offset_mv | at most 2 (row if_offset) | 0.004577..0.6852 (held) | 0.01184..0.6477 (held) | 0.005946..0.5044 (held) | 0.0009616..0.2446 (held) | 0.004857..0.4138 (held) |
| open_offset_mv |  | 0.1651..31.36 | 0.6581..30.91 | 0.2868..31.35 | 0.1069..25.69 | 0.199..27.49 |
| chain_gain_db |  | 32.59..35.42 | 33.12..35.64 | 34.55..38.24 | 37.02..40.21 | 33.7..36.81 |

## receiver: rf_ch1

| Figure | Limit | ss_hot_low | ff_hot_low | ss_best_passives | ff_worst_passives_cold | ff_worst_passives |
|---|---|---|---|---|---|---|
| supply_w |  | 0.0002388 | 0.0003274 | 0.0002549 | 0.0002948 | 0.0003478 |
| power_mw |  | 0.2388 | 0.3273 | 0.2549 | 0.2948 | 0.3478 |
| gain_db | at least 46.5 (design aim, 1.5 dB above row gain_ch1) | 49.01 (held) | 52.6 (held) | 51.88 (held) | 52.69 (held) | 49.96 (held) |
| gain_other_db |  | 17.29 | 20.36 | 22.69 | 23.56 | 20.14 |
| rejection_db | at least 30 (row rejection_ch1) | 31.72 (held) | 32.24 (held) | 29.18 (missed) | 29.13 (missed) | 29.81 (missed) |
| if_mv |  | 28.74 | 44.62 | 41.33 | 43.37 | 31.69 |
| dc_mv |  | -1.814 | 0.0405 | -0.7243 | -3.414 | -2.396 |

## receiver: rf_ch2

| Figure | Limit | ss_hot_low | ff_hot_low | ss_best_passives | ff_worst_passives_cold | ff_worst_passives |
|---|---|---|---|---|---|---|
| supply_w |  | 0.0002388 | 0.0003273 | 0.0002549 | 0.0002947 | 0.0003478 |
| power_mw |  | 0.2388 | 0.3273 | 0.2549 | 0.2948 | 0.3478 |
| gain_db | at least 46.5 (design aim, 1.5 dB above row gain_ch2) | 48.63 (held) | 52.48 (held) | 51.94 (held) | 52.37 (held) | 49.59 (held) |
| gain_other_db |  | 4.108 | 2.499 | 6.616 | 13.31 | 7.938 |
| rejection_db | at least 30 (row rejection_ch2) | 44.52 (held) | 49.98 (held) | 45.32 (held) | 39.05 (held) | 41.66 (held) |
| if_mv |  | 27.54 | 44.03 | 41.76 | 41.83 | 30.43 |
| dc_mv |  | -2.739 | -1.709 | -1.982 | -5.353 | -3.991 |

## Misses

- lna_ac.rej1_db at ss_best_passives: 26.98, limit at least 30 (row rejection_ch1)
- lna_ac.rej1_db at ff_worst_passives_cold: 29.3, limit at least 30 (row rejection_ch1)
- rf_ch1.rejection_db at ss_best_passives: 29.18, limit at least 30 (row rejection_ch1)
- rf_ch1.rejection_db at ff_worst_passives_cold: 29.13, limit at least 30 (row rejection_ch1)
- rf_ch1.rejection_db at ff_worst_passives: 29.81, limit at least 30 (row rejection_ch1)
