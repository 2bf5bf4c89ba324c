# Load step read at the tank shows the RF conductance, not the loop

## What failed

The first lna_loop deck read the overshoot on the tank itself. A 2 uA step (100 ns ramp) moved the tank by 41 mV at once and then back to a final shift of 2.5 mV, which reads as an overshoot of about 1700 % at tt.

## Cause

The load gate is held by C_B, so the first response to any step faster than R_B C_B is the step current over the tank's conductance (R_B, the output resistances and the Q cell, about 50 uS at low frequency). Only later does the loop bring the tank to its DC value of the step over gm of the load. The jump is the ratio of the two impedances and exists in any damping.

## Fix

The deck now takes the tank DC level at the load gate, which is the tank voltage averaged by R_B C_B, and prints the tank jump beside it (tank_jump_mv). The loop overshoot is 2.5 % at tt and 3.1 % at ss_cold. Reading the row at the gate is an interpretation, so it is listed as an open item, and the jump is printed with every run.
