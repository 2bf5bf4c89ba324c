# Corner crossings

Written by `make record-crossings` on 2026-12-21. Generated file: rerun the target to renew it.

We ran the shortest testbench of each block once at the crossings of the corner ranges that the three locked corners leave out. The figures come from the schematic netlists. They are not a sign-off and were run outside CI.

Command: `signoff sim bench/crossings/subtank.toml bias_start lna_ac if_block servo offset --corner ss_hot_low,ff_hot_low,ss_best_passives,ff_worst_passives --out build/crossings/record -j 2 --schematic`.

| Crossing | Process | VDD (V) | Temperature (C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 70 | wcs | wcs | wcs |
| ff_hot_low | ff | 1.08 | 70 | bcs | bcs | bcs |
| ss_best_passives | ss | 1.08 | 0 | bcs | bcs | bcs |
| ff_worst_passives | ff | 1.32 | 70 | wcs | wcs | wcs |

A range (low..high) is a figure that a run printed more than once, such as the 30 mismatch samples of offset or the normal and fast modes of servo. Its worse end is judged against the limit.

## bias: bias_start

| Figure | Limit | ss_hot_low | ff_hot_low | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|
| iref_final |  | 5.676e-06 | 7.345e-06 | 5.957e-06 | 6.832e-06 |
| ilna_final |  | 7.116e-06 | 9.095e-06 | 7.827e-06 | 8.433e-06 |
| imix_final |  | 2.96e-05 | 3.93e-05 | 3.342e-05 | 3.199e-05 |
| ref_ramp |  | 1.715e-05 | 1.677e-05 | 1.735e-05 | 1.667e-05 |
| ref_enable |  | 3.026e-05 | 3.016e-05 | 3.025e-05 | 3.017e-05 |
| lna_ramp |  | 1.671e-05 | 1.682e-05 | 1.674e-05 | 1.678e-05 |
| lna_enable |  | 3.063e-05 | 3.038e-05 | 3.041e-05 | 3.013e-05 |
| mix_ramp |  | 1.441e-05 | 1.337e-05 | 1.527e-05 | 1.151e-05 |
| mix_enable |  | 3.051e-05 | 3.028e-05 | 3.044e-05 | 3.034e-05 |
| ref_alive |  | 3.021e-05 | 3.012e-05 | 3.021e-05 | 3.013e-05 |
| lna_alive |  | 3.022e-05 | 3.013e-05 | 3.02e-05 | 3.01e-05 |
| mix_alive |  | 3.006e-05 | 3.007e-05 | 3.042e-05 | 3.006e-05 |
| ref_start_us |  | 0.2583 | 0.1623 | 0.2506 | 0.1744 |
| lna_start_us |  | 0.6304 | 0.383 | 0.4086 | 0.1295 |
| mix_start_us |  | 0.507 | 0.2797 | 0.4406 | 0.3402 |
| start_us | at most 2 (row bias_start) | 0.6304 (held) | 0.383 (held) | 0.4406 (held) | 0.3402 (held) |
| alive_checks_s |  | 9.049e-05 | 9.032e-05 | 9.083e-05 | 9.029e-05 |

## lna: lna_ac

| Figure | Limit | ss_hot_low | ff_hot_low | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|
| gm_lna_ms |  | 1.663 | 2.081 | 2.026 | 1.846 |
| id_lna_ua |  | 100.2 | 138.1 | 108.4 | 116.8 |
| gm_casc_ms |  | 1.27 | 1.556 | 1.464 | 1.36 |
| gm_mix_ms |  | 0.3971 | 0.4561 | 0.4864 | 0.3967 |
| id_mix_ua |  | 21.08 | 26.79 | 24.16 | 21.61 |
| drain_lna_mv |  | 211.8 | 220.8 | 177.3 | 256.3 |
| tank_dc_mv |  | 444.8 | 510 | 420.6 | 777.5 |
| vrep_mv |  | 441.7 | 505.2 | 418 | 773.5 |
| g1_db |  | 7.206 | 7.749 | 3.958 | 7.104 |
| g1_other_db |  | -24.11 | -23.05 | -23.13 | -23.17 |
| f1_peak_mhz |  | 2410 | 2410 | 2411 | 2410 |
| rej1_db | at least 30 (row rejection_ch1) | 31.32 (held) | 30.8 (held) | 27.08 (missed) | 30.27 (held) |
| g2_db |  | 7.03 | 7.838 | 4.083 | 6.882 |
| g2_other_db |  | -40.84 | -44.24 | -42.21 | -39.4 |
| f2_peak_mhz |  | 2470 | 2470 | 2471 | 2470 |
| rej2_db | at least 30 (row rejection_ch2) | 47.88 (held) | 52.08 (held) | 46.29 (held) | 46.29 (held) |

## mixer and detector: if_block

| Figure | Limit | ss_hot_low | ff_hot_low | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|
| inc |  | 1.423e-13 | 2.823e-13 | 2.349e-13 | 1.723e-13 |
| ins |  | 4.934e-11 | 4.888e-11 | 4.889e-11 | 4.926e-11 |
| mixc |  | -1.164e-10 | -1.373e-10 | -1.432e-10 | -1.174e-10 |
| mixs |  | 1.428e-11 | 2.46e-11 | 2.913e-11 | 1.206e-11 |
| outc |  | -3.928e-09 | -5.239e-09 | -6.496e-09 | -5.239e-09 |
| outs |  | -2.822e-09 | -2.456e-09 | -3.192e-09 | -3.624e-09 |
| loc |  | -1.594e-10 | -2.413e-10 | -2.401e-10 | -2.012e-10 |
| los |  | 7.171e-11 | 1.473e-10 | 1.328e-10 | 7.881e-11 |
| ldc |  | -3.188e-10 | -4.825e-10 | -4.803e-10 | -4.024e-10 |
| lds |  | 1.434e-10 | 2.945e-10 | 2.655e-10 | 1.576e-10 |
| out_dc |  | -0.0001528 | -0.0001722 | -0.0002179 | -0.0002711 |
| det_before |  | 0.0008324 | 0.0002399 | 0.0003116 | 0.001035 |
| det_after |  | 0.0007016 | 0.0009382 | 0.001932 | 0.001148 |
| dropp |  | 0.2519 | 0.2754 | 0.2324 | 0.2628 |
| dropn |  | 0.2519 | 0.2754 | 0.2324 | 0.2628 |
| conv_gain_db |  | 39.83 | 41.47 | 43.41 | 42.23 |
| mixer_gain_db |  | 7.522 | 9.106 | 9.508 | 7.586 |
| chain_gain_db |  | 32.3 | 32.36 | 33.9 | 34.65 |
| lo_residue_mv |  | 1.165 | 1.884 | 1.829 | 1.44 |
| lo_residue_diff_mv | below 5 (aim) | 2.331 (held) | 3.769 (held) | 3.659 (held) | 2.881 (held) |
| det_step_mv |  | -0.1308 | 0.6983 | 1.62 | 0.1132 |
| if_amp_mv |  | 32.24 | 38.57 | 48.25 | 42.47 |
| if_dc_mv |  | -0.1528 | -0.1722 | -0.2179 | -0.2711 |
| headroom_mv | above 0 (aim) | 174.2 (held) | 43.95 (held) | 254.4 (held) | 67.32 (held) |
| load_drop_mv |  | 251.9 | 275.4 | 232.4 | 262.8 |
| gm_mix_ms |  | 0.419 | 0.5033 | 0.5044 | 0.428 |
| id_mix_ua |  | 22.5 | 30.14 | 25.35 | 23.51 |

## ifchain: servo

| Figure | Limit | ss_hot_low | ff_hot_low | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|
| fc |  | 2.898e+05..2.82e+06 | 5.776e+05..5.255e+06 | 6.241e+05..5.716e+06 | 4.285e+05..4.235e+06 |
| fu |  | 3.297e+05..3.195e+06 | 6.306e+05..5.761e+06 | 6.977e+05..6.408e+06 | 4.913e+05..4.859e+06 |
| phu |  | -101.1..-90.28 | -105.2..-90.8 | -108.2..-91.41 | -107.4..-91.31 |
| hp_corner_khz | 200 to 1000 (row servo_corner) | 289.8 (held) | 577.6 (held) | 624.1 (held) | 428.4 (held) |
| phase_margin_deg | at least 60 (row servo_stability) | 78.89 (held) | 74.79 (held) | 71.77 (held) | 72.57 (held) |
| fast_corner_khz |  | 2820 | 5255 | 5716 | 4235 |
| margin_normal_deg |  | 89.72 | 89.2 | 88.59 | 88.69 |
| margin_fast_deg |  | 78.89 | 74.79 | 71.77 | 72.57 |
| passband_db |  | 33.26 | 32.99 | 34.84 | 35.34 |

## ifchain: offset

| Figure | Limit | ss_hot_low | ff_hot_low | ss_best_passives | ff_worst_passives |
|---|---|---|---|---|---|
| null |  | -0.02117..0.04186 | -0.01905..0.04127 | -0.01958..0.04223 | -0.01715..0.03925 |
| offset_mv | at most 2 (row if_offset) | 0.02094..1.294 (held) | 0.02618..1.223 (held) | 0.03411..1.034 (held) | 0.01694..0.7953 (held) |
| open_offset_mv |  | 0.8883..41.86 | 1.121..41.27 | 1.456..42.23 | 0.9464..39.26 |
| chain_gain_db |  | 29.73..32.7 | 30.04..32.84 | 31.19..35.07 | 30.19..34.42 |

## Misses

- lna_ac.rej1_db at ss_best_passives: 27.08, limit at least 30 (row rejection_ch1)
