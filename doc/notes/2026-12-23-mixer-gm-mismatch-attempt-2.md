# Mixer transconductor gm over mismatch, attempt 2

Date: 2026-12-23. Design: attempt 1's mixer in a copy of the working tree. Runs: lna_ac with ten mismatch samples at tt and ss_cold, bias_start, mixer_loop at the three corners and if_block at tt, all on that copy (schematic). The candidate was not taken into the design.

## What was tried

The tail current is forced instead of copying a gate voltage onto xgm. The loads' common mode, averaged through two 1 MOhm rhigh resistors, is compared in a small OTA with VDD less a reference current through an rppd like the loads, and the OTA drives vgm through xrg. The reference current comes from attempt 1's constant-gm core through a PMOS mirror, so the current still follows the constant-gm target over corners. The OTA's output carries the dominant pole, with a zero, and its inputs have 1 MOhm source resistors so the pole capacitor stays small.

## Result

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| Nominal gm, lna_ac (mS) | 0.4591 (-0.9 %) | 0.4109 (-2.7 %) | 0.5114 (+0.5 %) |
| gm over ten samples (mS) | 0.414 to 0.519, 2 outside 10 % | 0.363 to 0.471, 3 outside | |
| mix_start_us | 1.02 | 1.77 | 0.66 |
| mixer_loop overshoot_pct | 4.3 | 1.6 | 8.2 |

if_block at tt gave 46.52 dB of conversion gain and 122.9 mV of headroom (139.2 mV with attempt 1).

Forcing the current removed xgm's own spread and the copy's, but the core's output current still spreads by 11 % sigma (0.971 to 1.385 uA over the ten samples at tt, against 0.977 to 1.405 uA before), and that now reaches the tail directly. The core has only about 92 mV of loop drop against finger offsets of several mV.

Two smaller failures on the way:
- A first version sensed each load with its own input device. With one LO switch held on (bias_start) it followed the higher load and drove the mixer to 80 uA. The averaging resistors fixed it, at about 2 % of the load conductance.
- Without the source resistors the loop needed about 1.5 pF and took 2.3 us to start at ss_cold.

The IF chain returns about 0.74 uA into each load at tt, so with the tail forced the reference cannot match both lna_ac, which has no IF chain, and the receiver. The candidate splits the difference (-0.9 % in lna_ac, +2.5 % in the receiver).

## Next attempt

The core's current must spread by about 3 % or less: more finger area and a larger loop drop in the core, with its ratios tuned again over the corners, under the forced tail.
