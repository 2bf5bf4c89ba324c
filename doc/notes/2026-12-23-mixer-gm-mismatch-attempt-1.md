# Mixer transconductor gm over mismatch, attempt 1

Date: 2026-12-23. Design: the working tree on revision b99e49c with this revision's LNA. Runs: lna_ac with ten mismatch samples at tt and at ss_cold (rows mixer_gm_mismatch_tt and mixer_gm_mismatch_ss, schematic), bias_start, if_block and mixer_loop at the three corners.

The aim is gm of xgm within 10 % of its no-mismatch value in every sample (0.4635 mS at tt and 0.4225 mS at ss_cold at lna_ac's operating point, both LO pins high).

## What was changed

- The bias diode is five separate fingers of xgm (xbd1 to xbd5) instead of one, because the kit draws its 2 nm length and 4 nm width offsets once an instance, so copies made with m share them.
- The loop's second branch is six fingers at a twelfth of the diode's density (xbk1 to xbk6), and its resistor takes 93 mV at tt instead of 54 mV.
- The replica switch xbs1 is one 5 um finger at an on switch's density (it was 1 um), and xbs2 copies it at a tenth of its current.
- The closure has about ten times the gain, so bd1 carries 1 pF with a 10.3 kOhm zero (below).

## Result

| Corner | gm over ten samples, before (mS) | after (mS) | Samples outside 10 % |
|---|---|---|---|
| tt | 0.214 to 0.701 | 0.350 to 0.599 | 6 |
| ss_cold | 0.168 to 0.674 | 0.303 to 0.565 | 7 |

The sigma about halved (34 % to 17.6 % at tt) but the aim is missed.

The change was taken out of the design again. In the CI run of the first commit that held it, the model's detector block deck (subtank/blocks.py, the mixer, IF chain and detector with both LO pins high) found no operating point at ss_cold: gmin and source stepping and the transient operating point all failed. With xdd at 1 um instead of 0.3 um the operating point converged, but the loop lost its bias (gm 0.32 mS at tt and 0.21 mS at ss_cold, and mixer_loop read the step the wrong way at ss_cold). The mixer is therefore the previous revision's, and the rows mixer_gm_mismatch_tt, mixer_gm_mismatch_ss and mixer_loop_stability stand in `signoff/pending`. Forty samples at tt put the remaining spread in the diode fingers (10.9 %), xgm itself (5.6 %), xbk (3.5 %) and the PMOS mirror (2.6 %).

## Why sizing alone cannot reach it

The loop copies a gate voltage onto xgm, whose gm moves 1.4 % a mV of gate voltage at tt. xgm's own mismatch at a fixed gate voltage is already 7.2 % sigma (sixty samples at tt), of which the per-instance length offset is a large part (2 nm moves gm by about 3.5 % at l = 0.13 um). Reaching 2 % from the diode alone would take about sixty diode fingers and 140 uA. With xgm's current forced instead, its own share falls to 0.2 %, so the next attempt forces the tail current (a common-mode loop on the loads against a reference from the constant-gm core).

## Nominal figures of attempt 1

| Corner | gm (mS) | xgm current (uA) | mix_start_us | overshoot_pct (mixer_loop) |
|---|---|---|---|---|
| tt | 0.4635 | 24.56 | 0.285 | 8.5 |
| ss_cold | 0.4225 | 19.81 | 0.524 | 7.8 |
| ff_hot | 0.5089 | 29.67 | 0.533 | 10.9 |

The mixer draws 39.6 uA at tt with both LO pins high. if_block's headroom_mv reads 139 mV at tt and 40.5 mV at ff_hot, where the 1 um replica had read 168 and 68.6 mV: about 29 mV of that was the narrow replica over-reading the room, and the load drop and the conversion gain (46.37 dB at tt) are unchanged.
