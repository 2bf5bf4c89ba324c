# Cost per time point

Written by `make record-step` on 2026-12-20. Generated file: rerun the target to renew it.

Command: `signoff sim signoff/subtank.toml rf_ch1 rf_ch1_fine --corner tt --out build/records/step` (schematic netlists, tt). The first transient of the deck, 1 us at a 2 ps maximum step, was timed by ngspice's `rusage`.

| Time points | Newton iterations | Analysis time (s) | Per point (ms) |
|---|---|---|---|
| 527054 | 1581010 | 1389.2 | 2.636 |

Gain in that run: 50.64 dB.
