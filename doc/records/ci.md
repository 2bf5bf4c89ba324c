# CI time

Written by `make record-ci` on 2026-12-21. Generated file: rerun the target to renew it.

From the `.ci/run` of revision 07a585e on 2026-12-21, which exited with status 0 after 66.7 minutes (4001 s) on 8 cores.
The figures below are read from the run folders of its `signoff run`: each deck reports its own CPU time (bench/cpu_time.sh) and ngspice's time points and elapsed time.

| Bench | Run | CPU (min) | Time points | Wall (min) |
|---|---|---|---|---|
| wakeup | tt | 63.5 | 1,651,671 | 65.4 |
| burst | ss_cold | 41.1 | 1,159,227 | 63.8 |
| burst | tt | 40.3 | 1,159,227 | 62.7 |
| burst | ff_hot | 39.4 | 1,159,227 | 61.5 |
| rf_ch1 | tt | 36.0 | 1,054,108 | 58.9 |

CPU time of all 82 runs that report it: 485 minutes.
Priority of the wakeup run (bench/raise_priority.sh): ngspice now runs at nice -10.
Runs that report no CPU time (command benches, or decks without the report): flow tt, logic tt.
