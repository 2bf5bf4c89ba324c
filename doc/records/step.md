# Step halving on rf_ch1

Written by `make record-step` on 2026-12-22. Generated file: rerun the target to renew it.

Command: `signoff sim signoff/subtank.toml rf_ch1 rf_ch1_fine --corner tt --out build/records/step` (schematic with the extracted IF chain, tt).

| Figure | 2 ps | 1 ps | Difference |
|---|---|---|---|
| gain_db | 54.120 | 54.406 | -0.286 |
| gain_other_db | 21.799 | 21.799 | +0.000 |
| rejection_db | 32.321 | 32.607 | -0.286 |

The gains agree within 0.2 dB: no.
