# LNA transconductance spread above its 10 % aim

## What failed

The design review asked for gm of the LNA input device, its cascode and the mixer transconductor within about 10 % of tt at ss_cold and ff_hot. With the constant-gm loop the LNA input device moves by -11.4 % and +13.9 %, and its cascode by -10.9 % and +15.4 % (doc/records/bias.md, schematic).

## Cause

A scratch sweep of one factor at a time at tt (schematic operating points, decks not kept) gave:

- rppd at its worst-case and best-case sheet resistance: -7.7 % and +9.3 %. The loop sets gm to a constant over R, so this part is the resistor's own spread and no loop removes it.
- Supply at 1.08 and 1.32 V: -3.5 % and +3.0 %. The tank level follows the supply, the short cascode's drain-induced barrier lowering moves the input device's drain by about 15 mV, and the replica's drain does not follow it. A 0.2 or 0.3 um cascode cut this only by half and lowered gm2.
- Process at ss and ff: -2.7 % and +3.2 %.
- Temperature alone: under 1.3 %.

Longer PMOS mirror devices (2 and 4 um) did not change the supply term, so it is not the mirror.

## Status

Listed as gm-spread in signoff/pending. The gain rows do not depend on it alone: the tank trim and the Q cell hold the gain at 2.41 GHz within about 1.2 dB of tt in lna_ac, because the conductance that the LNA puts on its tank, Q cell included, moves far less than gm2 (-137, -143 and -151 uS at ss_cold, tt and ff_hot in tank_ac, schematic).
