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
- The receiver's configuration simulates Magic's C-only extraction with its parallel fingers merged into multi-finger devices (`layout/merge_fingers.py`, run by `make layout`), set as the IF chain's own extracted netlist. Fingers are merged only when they share gate, bulk, length, finger width and their two channel nets, and their junction areas are summed, so the model sees the same devices. Every capacitor and resistor of the extraction is kept.
- The IF chain's own configuration simulates Magic's extraction as it is. Its servo corner at tt was 524.3 kHz there and 524.9 kHz on the merged netlist, in the same deck.
