# The end of the precharge pulse moved the mixer's offset for half a microsecond

## What failed

With the servo's new fast mode, mismatch sample 5 at ss_cold still settled at 2.7 us (schematic, startup bench, RTL with FastEnd 32). A probe showed the chain settled in fast mode and then thrown out again at 1.2 us, when PRE fell:

- The idle channel turns off at the end of PRE. Its input device's drain falls, and its gate-drain capacitance pulls VG_LNA down by about 1 mV, which the bias loop restores only slowly.
- The selected channel's current drops by gm times 1 mV, about 2 uA, and its tank, which has no DC path but the load loop, jumps by 75 mV and relaxes over about 0.5 us through R_B C_B.
- The jump reached MIXIN through the 50 fF coupling capacitors. With 130 kOhm from vgm, MIXIN held the step for about 20 ns and moved the mixer's tail current. With the LO at common mode, a sample whose switching pair has a large offset turns that into a differential step of up to 12 mV at the IF input, and the chain saturated again.

## Fix

- xrg, which biases MIXIN from the mixer's gm loop, is now 30 kOhm. A tank step then reaches MIXIN for about 5 ns, and the same sample settles at 1.29 us (scratch run, not kept). 30 kOhm is still sixty times the 0.5 kOhm of the gate node at 2.4 GHz, and its noise current into that node is negligible.
- The VG_LNA step itself is left as it is; it moves the selected LNA's current by about 2 %, inside the lna_ready band.
