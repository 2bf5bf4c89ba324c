# Step halving on rf_ch1

Written by `make record-step` on 2026-12-20. Generated file: rerun the target to renew it.

Command: `signoff sim signoff/subtank.toml rf_ch1 rf_ch1_fine --corner tt --out build/records/step` (schematic netlists, tt).

| Figure | 2 ps | 1 ps | Difference |
|---|---|---|---|
| gain_db | 50.636 | 50.522 | +0.114 |
| gain_other_db | 18.668 | 18.885 | -0.217 |
| rejection_db | 31.968 | 31.637 | +0.331 |

The gains agree within 0.2 dB: yes.
