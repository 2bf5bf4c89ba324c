# DET_OUT took 1.8 us at ss_cold to come down from its power-up level

## What failed

Before the reference starts, the IF chain's tails carry no current and its outputs sit at VDD, so both detector followers charge DET_OUT and DET_REF to about VDD less a threshold, some 0.4 V above their level. Once VBN is up, the single 10 uA sink discharges the 22 pF output at about 0.35 V/us at ss_cold. In the first revision's startup runs (schematic, `signoff run`, revision 5fc964d) DET_OUT fell along that straight line and reached its 1 % band at 1.19 us at tt and 1.76 us at ss_cold. With READY moved to 2 us that left 12 % of margin at ss_cold.

## Fix

- Four more unit sinks on each output (xsbo, xsbr), switched by the bias block's precharge pulse PRE, triple the slew while the bias starts. When PRE falls, both outputs rise by the same VGS step, which the followers supply within about 0.15 us.
- PRE rather than SERVO_FAST switches them, because PRE ends 0.5 to 0.75 us after the reference starts, well before the servo leaves its fast mode; with SERVO_FAST the step came at the end of the fast window and added 0.15 us to every start-up.
- In `signoff sim` runs of the startup bench (schematic, tt and ss_cold, not kept) the settling time fell to 0.94 us at tt and 1.25 us at ss_cold; the CI run of revision 3bdfd7d gave 0.94, 1.24 and 0.72 us at tt, ss_cold and ff_hot.
