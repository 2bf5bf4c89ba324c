# Corner-dependent tank capacitance above its budget

## What failed

tank_ac gives 149 fF at tt, 160 fF at ss_cold and 137 fF at ff_hot, a difference of 23 fF against a budget of 10 fF.

## Cause

The capacitance on the tank comes from the coupling capacitor with the idle channel's coupling capacitor behind it, the Q cell taps (CQ in series with CX and the cascode source), the off idle switch (30 um), the load drain and the cascode drain. The MIM capacitors move by 10 % between the worst-case and best-case passives, and the junction and gate capacitances move with the process. The Q cell term also changes with the cascode gm.

## Status

Not fixed in the first cut. Candidates are a narrower idle switch (it is sized for 100 ohm at only 0.6 V of gate drive), a smaller CX with a smaller CQ, and the coupling capacitor value. The detuning that this causes is visible in the private .ac: the channel 1 peak stays within 0.75 MHz of 2.41 GHz, but the gain at 2.41 GHz is 4 to 6 dB under the peak at ff_hot.
