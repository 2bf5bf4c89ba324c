# A measure in a .control block cannot read a parameter

## What failed

The first startup, change and wakeup decks read READY with `meas tran ready_s when v(ready)='vdd/2'` inside `.control`. There the expression is not evaluated, the measure finds nothing and every figure that rests on it is void. The change bench failed this way at tt (`signoff sim ... change`).

## Fix

- Each deck saves v(vdd) and measures against `$&half`, with `let half = 0.5*vecmax(v(vdd))` after the transient.

## Second trap: a missing co-simulation file is only a warning

When the d_cosim file is not found, ngspice prints "Unable to open input file" and runs on with the logic dead. A start-up run then never leaves its initial state, and a settling time of zero would pass. The startup deck therefore measures READY, and a run in which it never rises has no figure and fails.
