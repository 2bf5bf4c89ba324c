# Channel 1 rejection over the operating range

Written by `make record-map` on 2026-12-23. Generated file: rerun the target to renew it.

We ran the .ac testbench lna_ac (the bias, both LNA channels with their FBARs, and the mixer) on the schematic netlists at every combination of process (ss, tt, ff), supply (1.08 and 1.32 V), temperature (0 and 70 C) and the kit's resistor, capacitor and HBT corners, taken together (wcs, typical, bcs). Each of the 36 points is a corner of `bench/map/subtank.toml`. rej1_db is the gain from the RF pin to the mixer gate at 2.41 GHz less that at 2.47 GHz with channel 1 selected, rej1_loss_db what of the rejection at TANK1 is lost on the way to the mixer gate, g1_db the gain at 2.41 GHz and tank1_offset_khz the tank's loaded peak less 2.41 GHz. The map is not a sign-off and was run outside CI.

Command: `signoff sim bench/map/subtank.toml lna_ac --corner ss_108_0_wcs,ss_108_0_typ,ss_108_0_bcs,ss_108_70_wcs,ss_108_70_typ,ss_108_70_bcs,ss_132_0_wcs,ss_132_0_typ,ss_132_0_bcs,ss_132_70_wcs,ss_132_70_typ,ss_132_70_bcs,tt_108_0_wcs,tt_108_0_typ,tt_108_0_bcs,tt_108_70_wcs,tt_108_70_typ,tt_108_70_bcs,tt_132_0_wcs,tt_132_0_typ,tt_132_0_bcs,tt_132_70_wcs,tt_132_70_typ,tt_132_70_bcs,ff_108_0_wcs,ff_108_0_typ,ff_108_0_bcs,ff_108_70_wcs,ff_108_70_typ,ff_108_70_bcs,ff_132_0_wcs,ff_132_0_typ,ff_132_0_bcs,ff_132_70_wcs,ff_132_70_typ,ff_132_70_bcs --out build/map/record --schematic -j 6 --samples 0`.

| Point | Process | VDD (V) | Temperature (C) | Passives | rej1_db (dB) | rej1_loss_db (dB) | g1_db (dB) | tank1_offset_khz (kHz) |
|---|---|---|---|---|---|---|---|---|
| ss_108_0_wcs | ss | 1.08 | 0 | wcs | 32.30 | 0.49 | 6.31 | -470 |
| ss_108_0_typ | ss | 1.08 | 0 | typical | 34.45 | 0.40 | 8.92 | -90 |
| ss_108_0_bcs | ss | 1.08 | 0 | bcs | 33.62 | 0.34 | 8.64 | 300 |
| ss_108_70_wcs | ss | 1.08 | 70 | wcs | 32.15 | 0.44 | 5.86 | -470 |
| ss_108_70_typ | ss | 1.08 | 70 | typical | 33.98 | 0.38 | 8.10 | -100 |
| ss_108_70_bcs | ss | 1.08 | 70 | bcs | 33.10 | 0.34 | 7.69 | 290 |
| ss_132_0_wcs | ss | 1.32 | 0 | wcs | 32.96 | 0.49 | 7.33 | -400 |
| ss_132_0_typ | ss | 1.32 | 0 | typical | 34.94 | 0.38 | 9.79 | -20 |
| ss_132_0_bcs | ss | 1.32 | 0 | bcs | 33.48 | 0.32 | 8.92 | 380 |
| ss_132_70_wcs | ss | 1.32 | 70 | wcs | 33.05 | 0.41 | 7.25 | -390 |
| ss_132_70_typ | ss | 1.32 | 70 | typical | 34.80 | 0.34 | 9.52 | 0 |
| ss_132_70_bcs | ss | 1.32 | 70 | bcs | 33.21 | 0.31 | 8.55 | 400 |
| tt_108_0_wcs | tt | 1.08 | 0 | wcs | 32.43 | 0.49 | 6.58 | -430 |
| tt_108_0_typ | tt | 1.08 | 0 | typical | 34.34 | 0.39 | 8.97 | -60 |
| tt_108_0_bcs | tt | 1.08 | 0 | bcs | 33.26 | 0.33 | 8.45 | 340 |
| tt_108_70_wcs | tt | 1.08 | 70 | wcs | 32.44 | 0.43 | 6.38 | -420 |
| tt_108_70_typ | tt | 1.08 | 70 | typical | 34.08 | 0.36 | 8.48 | -40 |
| tt_108_70_bcs | tt | 1.08 | 70 | bcs | 32.88 | 0.33 | 7.77 | 350 |
| tt_132_0_wcs | tt | 1.32 | 0 | wcs | 32.98 | 0.49 | 7.51 | -370 |
| tt_132_0_typ | tt | 1.32 | 0 | typical | 34.64 | 0.39 | 9.64 | 10 |
| tt_132_0_bcs | tt | 1.32 | 0 | bcs | 33.03 | 0.32 | 8.60 | 420 |
| tt_132_70_wcs | tt | 1.32 | 70 | wcs | 33.16 | 0.41 | 7.53 | -350 |
| tt_132_70_typ | tt | 1.32 | 70 | typical | 34.58 | 0.34 | 9.47 | 40 |
| tt_132_70_bcs | tt | 1.32 | 70 | bcs | 32.77 | 0.31 | 8.28 | 440 |
| ff_108_0_wcs | ff | 1.08 | 0 | wcs | 32.72 | 0.49 | 7.06 | -400 |
| ff_108_0_typ | ff | 1.08 | 0 | typical | 34.45 | 0.39 | 9.27 | -20 |
| ff_108_0_bcs | ff | 1.08 | 0 | bcs | 33.06 | 0.33 | 8.44 | 390 |
| ff_108_70_wcs | ff | 1.08 | 70 | wcs | 32.85 | 0.43 | 7.07 | -370 |
| ff_108_70_typ | ff | 1.08 | 70 | typical | 34.33 | 0.36 | 9.03 | 0 |
| ff_108_70_bcs | ff | 1.08 | 70 | bcs | 32.74 | 0.33 | 7.99 | 400 |
| ff_132_0_wcs | ff | 1.32 | 0 | wcs | 33.22 | 0.51 | 7.92 | -330 |
| ff_132_0_typ | ff | 1.32 | 0 | typical | 34.62 | 0.40 | 9.79 | 50 |
| ff_132_0_bcs | ff | 1.32 | 0 | bcs | 32.74 | 0.33 | 8.47 | 460 |
| ff_132_70_wcs | ff | 1.32 | 70 | wcs | 33.48 | 0.42 | 8.09 | -300 |
| ff_132_70_typ | ff | 1.32 | 70 | typical | 34.60 | 0.35 | 9.72 | 80 |
| ff_132_70_bcs | ff | 1.32 | 70 | bcs | 32.48 | 0.31 | 8.21 | 490 |

0 of 36 points are under 30 dB (row rejection_ch1), and 0 are under the design aim of 31.5 dB.

## Worst points

| Rank | Point | rej1_db (dB) | g1_db (dB) | tank1_offset_khz (kHz) |
|---|---|---|---|---|
| 1 | ss, 1.08 V, 70 C, wcs passives | 32.15 | 5.86 | -470 |
| 2 | ss, 1.08 V, 0 C, wcs passives | 32.30 | 6.31 | -470 |
| 3 | tt, 1.08 V, 0 C, wcs passives | 32.43 | 6.58 | -430 |
| 4 | tt, 1.08 V, 70 C, wcs passives | 32.44 | 6.38 | -420 |
| 5 | ff, 1.32 V, 70 C, bcs passives | 32.48 | 8.21 | 490 |

## Points without a figure

Every point printed rej1_db.
