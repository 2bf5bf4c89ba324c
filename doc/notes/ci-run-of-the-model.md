# CI run with the model benches stopped at its time-outs

## What failed

The `.ci/run` of revision ec71b3b on a clean clone took 118 minutes and exited with status 2. Its spec check stopped rf_ch1, rf_ch2 and burst at their 110-minute time-outs and lna_loop at its 60-minute time-out, at every corner, so gain, rejection, power, tank_stability, load_damping and burst_eye were not measured. Every other row was measured and met, the model rows at every corner, and the four planted faults were caught in 377 s.

## Cause

- The model adds three benches at every corner. The model bench runs one 1 us transient of the analog top at 2 ps and a mixer-and-IF transient, and the ber and noise benches a mixer-and-IF transient each. In that run they used 140 minutes of CPU.
- On this machine a time point of the analog top cost about 3.9 ms of CPU with every core busy. The rf_ch1 run at tt reached the end of its first transient (527,054 points) after 34 minutes of CPU. In the CI run of revision 07a585e both of its transients took 36 minutes of CPU, 2.05 ms a point.
- The machine was slow even with one run. Later the same day, with at most two other runs beside it, the model bench's transient of the analog top at tt took 1812 s of CPU for 527,054 points, 3.4 ms a point, against the 1.7 ms a point of the cost record on an idle core.
- With all eight cores busy the machine gives less work than with six. Seven copies of one mixer-and-IF deck (0.7 us at 10 ps, about 92,000 points) beside one other run took 272 to 280 s of CPU each. Three copies, beside about three other runs (the fault check's ber runs), took 189 to 202 s each.

## Changes

- lna_loop's time-out is 110 minutes, as for the other tank benches. Its run of 2.7 us at 3 ps had taken over an hour of wall time.
- The ber, model and noise benches run their transients beside their short .ac and .noise decks, each in an ngspice of its own. That shortens the planted model fault's reruns, which come after the spec check, to about the length of one mixer-and-IF transient (the ber run at tt took 7 minutes in all beside seven other runs). `signoff sim signoff/subtank.toml model noise --corner tt` on the changed benches gave the same figures as the CI run: model gain 48.837 dB against 48.329 dB, noise figure 18.641 dB.
- A shorter mixer-and-IF transient was tried and not taken (design note on the conversion step). At 0.7 us its differential DC in the window rose to 8.6 mV at ff_hot, near the 10 mV limit.

## Next CI run

The `.ci/run` of revision 50d2b37 on 2026-12-22, on a clean clone, passed in 116 minutes (6978 s), with every row measured, SIGNOFF PASS and the four planted faults caught in 398 s. Before it, the tank benches' LO was changed to a source without breakpoints, which takes about 7 % fewer Newton iterations at 2 ps (design note on the LO breakpoints). The run is still over the 90-minute budget:

- Its runs used 840 minutes of CPU, of which the tank benches took 725: wakeup 89, burst 57 at each corner, rf_ch1 and rf_ch2 52 to 53 at each corner, the model bench's transient of the analog top 27 to 28 at each corner, and lna_loop 22 at each corner. Divided over 8 cores, that alone is 91 minutes.
- A time point of the analog top cost about 3.2 ms of CPU with every core busy and 2.45 ms on a nearly idle core of this machine, against the 1.7 ms on which the budget was planned.
- The spec check took 109 minutes, and the three burst runs ended 74 to 93 s before their 110-minute time-out. On a machine as slow as the one of the run of ec71b3b they would be stopped, and CI would fail.

The stimulus of every tank bench is the one that its row or the model row states, and the steps are not coarsened, so nothing else was cut. Starting every run at once costs some throughput (24 copies of one deck on the 8 cores took 8 % longer than three rounds of 8), but a smaller `-j` lets signoff start a long run late.

## CI run of revision 3572b3a

The `.ci/run` of revision 3572b3a on 2026-12-22, on a clean clone with an empty HOME, passed in 51 minutes (3087 s), with SIGNOFF PASS on both configurations, the spec check in 2927 s and the four planted faults of the receiver caught in 129 s. Its runs used 327 minutes of CPU: wakeup 41.8, burst 25.8 to 26.2 at each corner, rf_ch1 and rf_ch2 about 17 at each corner. The bench set is that of revision 8b1e872, which took 105 to 110 minutes on the slower machine of the earlier runs, with the gain decks' save list fixed (design note on the save list of the gain decks). One run by hand of rf_ch1 at tt, on one core, shared the machine for the first 38 minutes of the run, so the wall time is, if anything, long.
