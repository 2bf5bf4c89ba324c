# Cost of the extracted IF chain in the receiver's benches

## What was found

Every bench that holds the IF chain simulates its extraction, and the tank benches set CI's time (the wakeup run alone took 73 CPU minutes in the CI run of revision 3bdfd7d). Magic extracts each finger of a multi-finger transistor as a transistor of its own, and each device costs a PSP or r3_cmc evaluation at every Newton iteration. The first extraction had 46 transistors and 28 resistors where the schematic had 20 and 11.

We timed the first 30 ns of the rf_ch1 deck at tt (2 ps step, copies of the run folder rerun by hand with `ngspice -b`), with only the IF chain's netlist changed. Runs of one round were started together, so each saw the same load on the machine:

| IF chain netlist | Transistors, resistors, capacitors | CPU time against the schematic of revision 3bdfd7d |
|---|---|---|
| Magic's extraction, dummy transistors and resistors drawn | 37, 19, 311 | +24 % to +34 % (five rounds) |
| Magic's extraction, poly-only dummies | 33, 17, 297 | +14 % to +24 % (four rounds) |
| the same, parallel fingers merged | 20, 17, 297 | -1 % to +7 % (two rounds) |

Timings on this machine move by about 10 % from round to round, so only the differences within a round count.

## Change

- The dummies beside the input pairs and at the ends of the load resistors are drawn in poly only and tied to VSS, so they are no devices.
- The receiver's configuration simulates Magic's C-only extraction with its parallel fingers merged (`layout/merge_fingers.py`, run by `make layout`), set as the IF chain's own extracted netlist. Fingers are merged only when they share gate, bulk, length, finger width and their two channel nets. Every capacitor and resistor of the extraction is kept.
- The IF chain's own configuration simulates Magic's extraction as it is.

## Merge as m copies

The first merge wrote parallel fingers as one wide device (two 5 um fingers as w=10u ng=2) with their junctions summed. At the pairs' operating point the kit's model gives such a device about 2 fF less gate capacitance than the two drawn fingers, so the merged chain read its 30 MHz gain 0.39, 0.45 and 0.33 dB above Magic's own netlist at tt, ss_cold and ff_hot (design review, case R4.1). We had compared the two only on the servo corner, which hardly moves with that capacitance.

The merge now writes each set as m copies of the drawn finger (w of one finger, ng=1, m the number of fingers), each with the mean junction areas and perimeters of the set. The kit scales mismatch with the area of a single device, so the copies also keep the spread of the drawn fingers. On the extraction of this revision's drawing we compared the two netlists in the same decks, run by hand with only the IF chain's netlist changed:

| Figure | Magic's netlist | m copies |
|---|---|---|
| 30 MHz chain gain, tt (dB) | 36.548 | 36.548 |
| 30 MHz chain gain, ss_cold (dB) | 36.235 | 36.235 |
| 30 MHz chain gain, ff_hot (dB) | 35.836 | 35.836 |
| Servo corner, tt (kHz) | 591.51 | 591.51 |

The gain comes from a copy of the offset bench's AC part (chain between the bias cell, the mixer with its LO pins at common mode and the detector, differential source at the chain input). The servo corner comes from the servo bench at tt, whose run folder from `signoff sim signoff/subtank.toml servo --corner tt` was rerun with Magic's netlist in place of the merged one. On the previous drawing the same gain deck gave 31.012 dB on both Magic's netlist and the m copies at tt, against 31.405 dB with the wide devices. The unit tests of the merge cover the m form, the mean junctions, fingers already counted by ng or m, and broken input.
