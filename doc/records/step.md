# Step halving on rf_ch1

Written by `make record-step` on 2026-12-22. Generated file: rerun the target to renew it.

Command: `signoff sim signoff/subtank.toml rf_ch1 rf_ch1_fine --corner tt --out build/records/step` (schematic with the extracted IF chain, tt).

| Figure | 2 ps | 1 ps | Difference |
|---|---|---|---|
| gain_db | 48.542 | 48.825 | -0.283 |
| gain_other_db | 18.230 | 18.164 | +0.066 |
| rejection_db | 30.312 | 30.661 | -0.349 |

The gains agree within 0.2 dB: no.
