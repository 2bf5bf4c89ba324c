# LNA load gates took microseconds to reach their level after enable

## What failed

With BIAS_EN low the reference is off, so VREP, both tanks and both load gates float near 1.0 V. After the enable pin the selected load PMOS is off, its tank falls, and its gate drains only through R_B (3.2 us). The idle gate follows VREP through the same R_B. No row saw this, because DET_OUT does not depend on the LNAs when there is no RF.

## Fix

- The bias block makes a precharge pulse PRE. It rises with BIAS_EN and falls once a 1.25 uA copy of the reference has charged 1 pF to the inverter threshold, about 0.5 us after the reference starts. Its length therefore follows the reference, which is slowest at ss_cold.
- While PRE is high both channels are enabled (EN or PRE), and XBY shorts R_B, so each load is a plain diode at its own current. Each load gate reaches its level in about 0.2 us.
- When PRE falls the idle channel turns off. Its gate keeps its charge on C_B and stays at the level that VREP replicates, so it no longer drifts.
- VREP is now sunk by a finger of the input device under a cascode finger, one twenty-ninth of the load, so it follows the selected tank over corners (592 mV against 596 mV at tt, lna_ac, schematic).

## Second failure: the idle tank kicked VREP

The first version drove the load switch from the RC-filtered ENB. When PRE fell, the idle channel's cascode turned off at once but its load kept sourcing about 100 uA for about 16 ns into the 1.2 pF tank, and when the idle switch closed VREP jumped by 0.17 V (schematic, scratch transient at tt). The load switch and the cascode gate are now driven from the unfiltered ENI, so both currents stop together, and only the idle switch waits for ENB.
