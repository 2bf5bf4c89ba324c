# CI time

Written by `make record-ci` on 2026-12-21. Generated file: rerun the target to renew it.

From the `.ci/run` of revision 3bdfd7d on 2026-12-21, which exited with status 0 after 76.4 minutes (4585 s) on 8 cores.
The figures below are read from the run folders of its `signoff run`: each deck reports its own CPU time (bench/cpu_time.sh) and ngspice's time points and elapsed time.

| Bench | Run | CPU (min) | Time points | Wall (min) |
|---|---|---|---|---|
| wakeup | tt | 73.4 | 1,651,665 | 75.7 |
| burst | ff_hot | 47.2 | 1,159,227 | 75.5 |
| burst | ss_cold | 44.1 | 1,159,227 | 72.0 |
| burst | tt | 43.9 | 1,159,227 | 71.9 |
| rf_ch1 | ff_hot | 40.9 | 1,054,108 | 69.2 |

CPU time of all 82 runs that report it: 564 minutes.
Priority of the wakeup run (bench/raise_priority.sh): ngspice now runs at nice -10.
Runs that report no CPU time (command benches, or decks without the report): flow tt, logic tt.
