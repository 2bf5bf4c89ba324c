# Eye benches

## In CI

burst (every corner, from the receive operating point) and wakeup (tt, from the enable pin with the control logic) run in `signoff run signoff/subtank.toml`, and their figures are in the README's results table. `make burst` runs burst at tt alone, prints eye_mv and draws `build/burst/burst_eye.png`.

## Packet (outside CI)

`make packet` runs `signoff sim bench/long/subtank.toml packet --corner tt`: the whole receiver with its logic from the enable pin, bits 101 at 1 Mbps and -50 dBm on channel 1 after READY, a channel change at the pins, and bits 101 on channel 2 after READY returns. Its deck now follows the sequence of this revision (READY at 1.8 us, the change at 5.03 us, 8.71 us in all, about 2.9 M points at 3 ps).

The deck of this revision has not been run. The last recorded packet result is from the first cut (circuit revision 039d33c, READY at 6 us, a 13 us deck with the change at 9.2 us): eye_mv 56.54 mV at tt (lowest one 79.48 mV, highest zero 22.94 mV), 4,760,682 time points and about 3 h 15 min of CPU, from the schematic netlists. The packet was not rerun because its two hours of a core would have run beside the CI run that sets this revision's CI record.

## From-enable burst of the first cut (replaced)

The first cut's burst bench started at the enable pin and sent its bits after READY at 6 us, 8.8 us at 3 ps. Its results (circuit revision 039d33c, schematic, `signoff sim bench/long/subtank.toml burst`): eye_mv 56.54 / 33.78 / 56.66 mV at tt / ss_cold / ff_hot, about 3.2 M points and 2 hours of CPU a corner. It is replaced by the burst bench from the receive operating point, whose stimulus the locked row now states.
