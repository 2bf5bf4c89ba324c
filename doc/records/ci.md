# CI time

Written by `make record-ci` on 2026-12-22. Generated file: rerun the target to renew it.

`.ci/run` builds the control block for co-simulation, draws and extracts the IF chain, runs the unit tests and then `make signoff`: the IF chain's own configuration (DRC, LVS, extraction, its row and its layout fault, under a minute), then the receiver's configuration over every locked row at the three corners, and its planted faults. `make signoff` starts every run of the receiver at once (`-j 96`), so that no run waits for a slot.

The benches with RF through a tank use trapezoidal integration at a 2 ps (gain and rejection) or 3 ps (eyes) maximum step, which is never coarsened, and their LO is a behavioural source, which sets no breakpoints (design note on the LO breakpoints). Their stimulus is cut instead:

- burst runs the analog top from its receive operating point (bits from 0.7 us, 3.21 us in all) at every corner, and wakeup the whole circuit with its logic from the enable pin (bits after READY, 4.51 us in all) at tt alone. Both end 10 ns after their last bit centre.
- rf_ch1 and rf_ch2 run two 0.7 us transients each, one with each channel's tone, and the model bench one 0.7 us transient of channel 1 on the analog top. Each starts the selected resonator in its steady state for the tone and lets the LO swell over 100 ns, so the 300 ns gain window waits only for the servo (design note on the resonator start).
- The start-up and channel-change benches with the logic (startup, change) carry no RF and run at a 1 ns step; the LNA start-up and channel-change benches (lna_start, lna_change) read only low-passed DC levels and run at 100 ps.
- The noise, ber and model benches take the mixer's conversion gain from a transient of the mixer and IF chain alone, which needs no tank; their .ac and .noise runs take seconds.

From the `.ci/run` of revision b41c7ab on 2026-12-22, which exited with status 2 after 67.6 minutes (4054 s) on 8 cores, within the CI budget of 90 minutes.
The figures below are read from the run folders of its `signoff run`: each deck reports its own CPU time (bench/cpu_time.sh) and ngspice's time points and elapsed time.

| Bench | Run | CPU (min) | Time points | Wall (min) |
|---|---|---|---|---|
| wakeup | tt | 42.8 | 1,504,611 | 66.4 |
| burst | ss_cold | 27.0 | 1,070,028 | 49.7 |
| burst | ff_hot | 26.7 | 1,070,028 | 49.6 |
| burst | tt | 26.4 | 1,070,028 | 49.3 |
| rf_ch1 | ff_hot | 17.8 | 700,038 | 40.9 |

CPU time of all 90 runs that report it: 361 minutes.
Runs that report no CPU time (command benches, decks without the report, or runs stopped at their time-out): flow tt, logic tt.
