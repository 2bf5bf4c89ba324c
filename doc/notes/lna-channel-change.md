# Channel change drove the new tank to the rail

## What failed

In lna_change at tt, with the cascode gate fed from EN through a divider of about 1 Mohm and 1.35 pF, the newly selected tank rose to 1.18 V and then fell to 0.18 V (an excursion of 569 mV), and VREP dropped to 34 mV while both enables were low.

## Cause

- The load's source switch turned on within a few nanoseconds, but the cascode gate took about 0.35 us to rise. The load current had no path, so the tank went to the rail and pulled the load gate through R_B.
- On the channel that was switched off, the cascode kept conducting for the same 0.35 us while the idle switch already tied its tank to VREP. That current came out of VREP, which can supply only the replica current.

## Fix

- The cascode divider is now 75 kohm over 175 kohm (4.3 uA from EN) with 294 fF of RF decoupling, a time constant near 15 ns.
- ENB is driven through 110 kohm into its MIM capacitor, so the load switch and the idle switch move on the same time scale as the cascode.
- The replica sink in the bias was trimmed so that VREP matches the operating tank level at tt (0.611 V against 0.611 V).

The excursion is now 32 mV at tt, 70 mV at ss_cold and 153 mV at ff_hot. The remaining error comes from the replica current, which is drawn from VBN while the LNA current comes from VG_LNA, so their ratio moves over the corners. Deriving the replica sink from VG_LNA with a finger of the input device is the next step.

## Replica from the input device

The replica sink is now one finger of the input device on VG_LNA under a cascode finger, and the replica load is one of the 29 load fingers, so VREP follows the selected tank's DC level over corners (596 against 592 mV at tt, 451 against 449 mV at ss_cold and 742 against 737 mV at ff_hot in lna_ac, schematic).
