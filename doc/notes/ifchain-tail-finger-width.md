# IF chain tails drawn as single fingers

## What failed

The first draft of the drawn IF chain gave each tail sink and the injection sink one finger of the full width (12 um and 8 um at 1 um length), to keep the extracted netlist small, since the extraction simulates every finger as a transistor of its own. The servo bench at tt (`signoff sim signoff/subtank.toml servo --schematic`, schematic with those fingers) then gave a closed-loop corner of 1074 kHz and a passband of 40.6 dB, against 529 kHz and 35.6 dB before.

## Cause

The bias cell's unit sink is one 4 um finger, and the sinks copy it. In the kit's models the current of an L = 1 um device does not scale with the width of a single finger: from a 4.18 uA reference (the unit current at tt) a 12 um finger carries 19.1 uA, three 4 um fingers 12.6 uA (an operating point of the two against one diode, run by hand). The tails ran at 1.5 times their current, and the gain and the servo's loop gain rose with it.

## Fix

The tails keep three 4 um fingers and the injection sink two, as in the schematic. Rerunning the same deck with only that change gave 528 kHz and 35.6 dB. The PMOS mirror of the common-mode return (diode and both copies alike) is drawn as single 8 um fingers, which moved the servo corner by less than 0.1 %.
