# Cascode gate charge at a channel change

## What failed

XCK was sized as XCC times VCASC over VDD, which ignores the VDD less VCASC left across XCK once CASC has risen. It lifted CASC only to 0.45 VDD at tt and 0.40 VDD at ss_cold, so XSC took the rest from VCASC. lna_change read the tank through 1 kOhm into 10 pF, which loaded the tank in the load loop's band and across the FBAR at RF, and hid most of the throw.

## Fix

The bench reads TANK2, MIXIN and VCASC through B-source copies into its 10 ns filters and prints tank_step_mv, mixin_step_mv and vcasc_dip_mv. A 20 ps run agrees with the 100 ps run within 0.3 % on all four figures at tt and ss_cold. No other bench hangs a filter on a circuit node.

CASC lands on VCASC when C_K (VDD - VCASC) = (C_CC + C_G) VCASC. VDD - VCASC is 0.29 V at ss_cold and 0.56 V at ff_hot, so the right size is about 0.94 pF at ss_cold, 0.56 pF at tt and 0.38 pF at ff_hot, and no one size fits all three. XCK is 545 fF, which balances the dip at ss_cold against the overshoot at ff_hot (a larger one overshot 103 mV at ff_hot). XAP is 4 um, because at 1 um ACT took about 1.5 ns to rise and XSC fed CASC from VCASC first.

| Corner | Before: tank / MIXIN / VCASC dip (mV), load_settle_ns | After |
|---|---|---|
| tt | 92.5 / 13.5 / 115.3, 314.3 | 7.6 / 1.1 / 4.0, 312.9 |
| ss_cold | 372.1 / 44.0 / 134.7, 92.3 | 24.1 / 5.9 / 55.9, 36.7 |
| ff_hot | 23.8 / 4.5 / 87.7, 200.8 | 20.9 / 3.4 / 0 (an overshoot), 200.2 |

Both columns come from one frozen copy of this revision's netlists (lna_change, schematic, read through the copies). Through the old loaded probe the same ss_cold run had read 96.5 mV on the tank and 12.3 mV on MIXIN. A node that tracks VCASC, or more capacitance on VCASC, would remove the corner spread.
