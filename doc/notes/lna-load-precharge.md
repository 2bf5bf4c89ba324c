# Load precharge at every enable

## What failed

The idle load gates were held at VREP through R_B, and a new load started from VREP at a channel change. One finger of the input device (XLR) sinks the load replica, so one sigma of its threshold moves VREP by about 17 mV (18 mV over ten samples at tt and ss_cold, lna_ac), and a new load starts about 14 % off per sigma. Its gate then settles with R_B C_B, 3.2 us, far beyond the 500 ns of channel_change_settle, and after start-up the idle gate drifts from its diode level to VREP with the same time constant, past lna_ready's 10 mV band at 1.5 us near one sigma.

A replica accurate to the 5 % that channel_change_settle asks would need an XLR of about eighteen fingers, near 70 uA.

## Fix

XBY now shorts R_B while the channel is idle, while PRE is high, and for about 0.4 us after every enable. Its gate is a NAND of ACT, a delayed copy of ACT (1 MOhm into 490 fF, emptied at once when the channel goes idle) and PRE inverted. The idle gate then follows the idle tank at VREP within 0.15 to 0.2 us, and a new load is a plain diode for its first 0.4 us, so it starts from its own level whatever VREP's error. No capacitance is added to the tank, because the same switch serves.

## Second failure, in the fix

The first cut fed the delayed copy straight into the NAND. Its slow edge drew crowbar current through the NAND for about 0.1 us, which the LNA's supply current shows, and lna_change read the load current 6 % high at the end of the precharge (load_settle_ns 477 ns at tt). A long-channel inverter (0.5 by 4 um devices, under 1 uA through it on the slow edge) now takes the slow edge and a minimum inverter squares it, and load_settle_ns is 314 ns at tt (lna_change, schematic).

## Third failure: the idle gate after PRE

With XBY holding the idle gate on the idle tank, the replica must move the idle gate's 29 pF from the diode level it reached during PRE to VREP. With one replica finger that took 2 to 3 us in some mismatch samples (lna_start, ten samples: 3 of 10 over lna_ready's 1.5 us at tt, 4 of 10 at ss_cold), because the replica is weak and VREP's error is large. With four fingers the worst sample was 1.13 us at tt and 1.59 us at ss_cold. The replica now has eight fingers (30 uA at tt), which makes it eight times stronger and its error about a third.
