# The end of the precharge pulse moved the mixer's offset for half a microsecond

## What failed

With the servo's new fast mode, mismatch sample 5 at ss_cold still settled at 2.7 us (schematic, startup bench, RTL with FastEnd 32). A probe showed the chain settled in fast mode and then thrown out again at 1.2 us, when PRE fell:

- The idle channel turns off at the end of PRE. Within 5 ns of that edge VG_LNA fell by about 1 mV and VCASC rose by about 1 mV, and neither came back within the probe's window. The likeliest path is the idle input device, whose drain falls as its cascode turns off, through its gate-drain capacitance into the gate lines; it was not traced further.
- The selected channel's current drops by gm times 1 mV, about 2 uA, and its tank, which has no DC path but the load loop, jumps by 75 mV and relaxes over about 0.5 us through R_B C_B.
- The jump reached MIXIN through the 50 fF coupling capacitors. With 130 kOhm from vgm, MIXIN held the step for about 20 ns and moved the mixer's tail current. With the LO at common mode, a sample whose switching pair has a large offset turns that into a differential step of up to 12 mV at the IF input, and the chain saturated again.

## Fix

- xrg, which biases MIXIN from the mixer's gm loop, is now 30 kOhm. A tank step then reaches MIXIN for about 5 ns, and the same sample settles at 1.29 us (hand run of the signoff deck of that sample, schematic, not kept; the CI run of revision 3bdfd7d gives 1.29 us as well). 30 kOhm is still sixty times the 0.5 kOhm of the gate node at 2.4 GHz; the noise estimate, whose .noise runs include it, moved from 14.60 dB (CI run of 5fc964d) to 14.61 dB (CI run of 3bdfd7d), together with the change of its conversion transient.
- The VG_LNA step itself is left as it is; it moves the selected LNA's current by about 2 %, inside the lna_ready band.
