# LNA Q cell gave no negative conductance

The Q cell is the cascode itself. A MIM capacitor (CQ) feeds the tank into the cascode source, and a second MIM (CX) from that node to VSS sets the tap, so the conducting cascode returns a current in phase with the tank voltage. It needs no MOS of its own and is off whenever the cascode is off.

## What failed

In the first cut CQ was 384 fF and the source node had only its parasitics (about 40 fF). The admittance that the LNA put on the tank at 2.41 GHz, with the tank held by a source at its DC level, came out at +73 uS with CQ and +79 uS without it, so the cell removed almost nothing (tt, private .ac).

## Cause

With the source node fed through CQ and loaded by the drain conductance g1 of the input device, the real part of the tank admittance is proportional to -(C1 gm2 - C2 g1), where C1 is the capacitance from the source node to VSS and C2 is CQ. The cell is negative only while g1 < gm2 C1/C2. With C2 about ten times C1, the input device's drain conductance at 0.28 V of drain voltage was enough to cancel it.

## Fix

- CQ was reduced to 216 fF and CX (54 fF) was added, so C1/C2 is about 1/4.
- The inverter output (ENB) had only a small NMOS to hold it low, so the gate-drain capacitance of the idle switch reached a high impedance and loaded the tank by about 13 uS. ENB now has a MIM capacitor to VSS.

The loaded Q of tank 1 is now 2081 with the cell and 941 without it (enhancement 2.2) at tt, 1.84 at ss_cold and 2.67 at ff_hot. The ff_hot value is close to the limit of 3.
