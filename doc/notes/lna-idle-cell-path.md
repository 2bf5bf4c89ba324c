# The idle LNA cell passed the neighbour around the selected tank

## What failed

With channel 1 selected, lna_ac at tt gave channel 1 rejection at 2.47 GHz of 31.71 dB at the mixer gate and 33.86 dB at TANK1, so about 2.1 dB was lost on a path that does not pass the selected tank (schematic, this revision's bias loop, before the fix).

## Cause

The idle input device stays biased from VG_LNA with its cascode off. It sits in triode with its drain X near VSS, and its gate, which carries the RF input, couples through its channel capacitance into X. From X the signal reaches the idle tank through the Q cell's XCQ and the mixer gate through the idle coupling capacitor. The idle tank carries the 2.47 GHz tone, so the path adds it at MIXIN.

## Fix

XSX grounds X while the channel is idle (gate ENI). The input device keeps its bias, so no gate has to be recharged at a channel change, and the selection stays by bias alone. We compared three cures by lna_ac at tt (rejection at MIXIN, and its loss against TANK1):

| Cure | Rejection at MIXIN (dB) | Loss (dB) | Gain (dB) |
|---|---|---|---|
| none | 31.71 | 2.15 | 8.57 |
| idle gate bias off (switch and pull-down) | 32.37 | 1.51 | 8.57 |
| X grounded by a 4 um switch | 33.13 | 1.02 | 8.70 |
| X grounded, 16 um | 33.75 | 0.44 | 8.55 |
| X grounded, 16 um, and the gate bias off | 33.88 | 0.32 | 8.55 |

The 16 um switch left 0.62 dB at ss_cold, so XSX has six 4 um fingers (24 um). Its junction capacitance moved the tank 0.1 MHz down at tt, which the resonator's centre now takes up. lna_ac prints rej1_tank_db and rej1_loss_db at every run. The loss is 0.35 dB at tt, 0.50 dB at ss_cold and 0.28 dB at ff_hot, and at most 0.52 dB over the 36 points of the rejection map (lna_ac, schematic).
