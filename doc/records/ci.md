# CI time

Written by `make record-ci` on 2026-12-23. Generated file: rerun the target to renew it.

`.ci/run` builds the control block for co-simulation, draws and extracts the IF chain, runs the unit tests and then `make signoff`: the IF chain's own configuration (DRC, LVS, extraction, its row and its layout fault, under a minute), then the receiver's configuration over every locked row at the three corners, and its planted faults. `make signoff` gives the receiver's configuration one job a core, and signoff starts the runs in the order of the rows, so the long tank benches of the locked rows start first.

The benches with RF through a tank use trapezoidal integration at a 2 ps (gain and rejection) or 3 ps (eyes) maximum step, which is never coarsened, and their LO is a behavioural source, which sets no breakpoints (design note on the LO breakpoints). Their stimulus is cut instead:

- burst runs the analog top from its receive operating point (bits from 0.7 us, 3.21 us in all) at every corner, and wakeup the whole circuit with its logic from the enable pin (bits after READY, 4.51 us in all) at tt alone. Both end 10 ns after their last bit centre.
- rf_ch1 and rf_ch2 run two 0.7 us transients each, one with each channel's tone, and the model bench one 0.7 us transient of channel 1 on the analog top. Each starts the selected resonator in its steady state for the tone and lets the LO swell over 100 ns, so the 300 ns gain window waits only for the servo (design note on the resonator start).
- The start-up and channel-change benches with the logic (startup, change) carry no RF and run at a 1 ns step; the LNA start-up and channel-change benches (lna_start, lna_change) read only low-passed DC levels and run at 100 ps.
- The noise, ber and model benches take the mixer's conversion gain from a transient of the mixer and IF chain alone, which needs no tank; their .ac and .noise runs take seconds.

From the `.ci/run` of revision 9e489e0 on 2026-12-23, which exited with status 0 after 93.0 minutes (5577 s) on 8 cores, over the CI budget of 90 minutes.
The figures below are read from the run folders of its `signoff run`: each deck reports its own CPU time (bench/cpu_time.sh) and ngspice's time points and elapsed time.

| Bench | Run | CPU (min) | Time points | Wall (min) |
|---|---|---|---|---|
| wakeup | tt | 54.7 | 1,504,611 | 57.1 |
| burst | ff_hot | 35.0 | 1,070,028 | 36.0 |
| burst | ss_cold | 34.4 | 1,070,028 | 35.4 |
| burst | tt | 34.1 | 1,070,028 | 35.1 |
| rf_ch1 | ss_cold | 25.3 | 700,038 | 25.4 |

CPU time of all 130 runs that report it: 592 minutes.
Runs that report no CPU time (command benches, decks without the report, or runs stopped at their time-out): flow tt, lna_ac ff_hot, lna_ac ss_cold, lna_ac ss_cold_sample_1, lna_ac ss_cold_sample_10, lna_ac ss_cold_sample_2, lna_ac ss_cold_sample_3, lna_ac ss_cold_sample_4, lna_ac ss_cold_sample_5, lna_ac ss_cold_sample_6, lna_ac ss_cold_sample_7, lna_ac ss_cold_sample_8, lna_ac ss_cold_sample_9, lna_ac tt, lna_ac tt_sample_1, lna_ac tt_sample_10, lna_ac tt_sample_2, lna_ac tt_sample_3, lna_ac tt_sample_4, lna_ac tt_sample_5, lna_ac tt_sample_6, lna_ac tt_sample_7, lna_ac tt_sample_8, lna_ac tt_sample_9, logic tt, mixer_loop ff_hot, mixer_loop ss_cold, mixer_loop tt.
