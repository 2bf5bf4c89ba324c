# Cost per time point

Written by `make record-step` on 2026-12-22. Generated file: rerun the target to renew it.

Command: `signoff sim signoff/subtank.toml rf_ch1 rf_ch1_fine --corner tt --out build/records/step` (schematic with the extracted IF chain, tt). The first transient of the deck, 0.7 us at a 2 ps maximum step, was timed by ngspice's `rusage`.

| Time points | Newton iterations | Analysis time (s) | Per point (ms) |
|---|---|---|---|
| 350019 | 876771 | 1012.5 | 2.893 |

Gain in that run: 54.12 dB.
Load average of the machine when the record was written: 6.0 on 8 cores; other runs sharing the cores lengthen the time per point.
