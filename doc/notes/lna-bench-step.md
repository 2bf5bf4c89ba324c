# The LNA benches need no 20 ps step

## What was found

lna_start and lna_change carry no RF. They read the selected LNA's supply current and the tank and load-gate levels, each low-passed over 10 ns, so the resonators' ring-down does not enter a figure. At 20 ps they cost about 15 minutes each on a loaded machine, six runs in every CI.

On 2026-12-21 both benches ran at a 100 ps and a 500 ps maximum step at tt and ss_cold (`signoff sim` of scratch copies of the decks, schematic, current design), against the 20 ps figures of the CI run of revision 5fc964d (schematic; that revision biased MIXIN through 130 kOhm instead of 30 kOhm):

| Figure | 20 ps (5fc964d) | 100 ps | 500 ps |
|---|---|---|---|
| lna_start.ready_us, tt / ss_cold | 0.62 / 0.93 | 0.619 / 0.931 | 0.618 / 0.931 |
| lna_change.load_settle_ns, tt / ss_cold | 28 / 391 | 28.3 / 390.8 | 28.3 / 391.6 |

## Change

- Both benches now run at 100 ps, which keeps a factor of five in hand over the 500 ps that still agrees. A 100 ps run took 35 to 105 s on the loaded machine.
- The benches with RF through a tank keep their 2 ps (gain) and 3 ps (eyes) steps.
