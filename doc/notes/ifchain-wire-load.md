# Wire load of the drawn IF chain

## What was found

With the drawn IF chain the receiver's gain fell by about 2.5 dB at every corner: gain_ch1 gave 48.33, 45.79 and 50.27 dB at tt, ss_cold and ff_hot in the CI run of revision 07a585e, against 50.85, 48.80 and 52.28 dB with the schematic in the CI run of revision 3bdfd7d. Channel 2 holds its row at ss_cold by 0.54 dB.

## Cause

The schematic's wire estimates were 5 fF on each inner stage output and 15 fF on OUTP and OUTN. Magic's extraction puts 29 and 31 fF on o1p and o1n, 48 fF on o2p and o2n (which also reach the fast-mode switches in the PMOS row) and 32 fF on OUTP and OUTN. Each output drives about 33 kOhm, so the extra capacitance pulls every stage's pole down towards the 30 MHz IF. In the IF chain's own bench at tt, copies of the deck rerun by hand gave a 30 MHz gain of 31.01 dB on the extraction, 33.96 dB on the same netlist without its capacitors, and 33.61 dB on the schematic of revision 3bdfd7d with its estimates.

## Where the wire is

Each stage output runs on its own Metal3 track from the input-pair row to the trunk zone, down a Metal4 trunk to the resistor bank's channel and along it to its load segments, and a second track carries it to the next stage's gates. The load resistors stand 41 to 53 um to the right of their pairs (placements in the GDS), and every trunk crosses the tracks of the other nets in the trunk zone.

## Status

No change yet: every row is met on the extraction. Placing each stage's loads beside its pair would shorten the outputs to a few micrometres of wire, and is the step to take if a margin of 0.5 dB at ss_cold is not enough.
