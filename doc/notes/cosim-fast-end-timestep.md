# Whole-circuit benches stopping at the servo's fast-mode end

## What failed

With the IF chain's new loads and drawing, the wakeup bench at tt stopped at 1.3127 us with "Timestep too small ... trouble with node vvdd#branch" (`signoff sim signoff/subtank.toml wakeup --corner tt`). The packet bench stopped at the same time. That is the servo's fast-mode end: the control block's SERVO_FAST output changes 210.5 ps after the clock edge of cycle 24 (10 ps in the input bridge, 100 ps in d_cosim, 100 ps of the output bridge's edge). Before the stop, the log holds 100 messages "XSPICE time is behind vtime" at that time.

## Cause

d_cosim runs the Icarus model forward whenever ngspice accepts a time point, and it cannot step back. When ngspice rejects a step after the logic has run ahead of it, the digital and analog times meet at the same instant again and again, and the step shrinks until ngspice gives up. The same messages appear in the passing wakeup run of CI revision 3572b3a (46 of them, after which the run went on), so this edge was already on the margin. Whether a run gets through depends on the exact arithmetic of that instant, which any change of the circuit moves. Copies of the packet deck cut at 1.45 us and rerun by hand gave:

| IF chain | Channel | Change to the bench | Result |
|---|---|---|---|
| drawing of revision 3572b3a | 2 (the wakeup deck of that CI run) | none | passes |
| drawing of revision 3572b3a | 1 | none | stops at 1.3127 us |
| new drawing | 2 | none | stops at 1.3127 us |
| new drawing | 2 | `itl4=100` | stops at 1.3127 us |
| new drawing | 2 | `minbreak=1e-14` | stops at 1.3127 us |
| new drawing | 2 | output bridge edges of 200 ps | passes, 3 messages |
| new drawing | 2 | d_cosim delay of 150 ps | passes, no message |

## Fix

The logic's outputs now change 150 ps after the clock edge reaches the input bridge (`bench/ctrl.inc`). The delay stands for the logic's clock-to-output time, which the benches do not take from the flow, and every control output moves by the same 50 ps against a 50 ns clock period. The iteration limit and the breakpoint spacing did not help, so the solver options are unchanged.

In the CI run of revision b41c7ab the wakeup bench ran through with the new delay and printed no such message. The packet bench, started beside it with the new delay, ran 15 minutes of CPU without a message, past the 12.3 minutes at which the run with the old delay had stopped, and was then stopped so as not to lengthen the CI run. Its whole deck has not been run on this revision.
