# Corner-dependent tank capacitance above its budget

## What failed

In the first cut tank_ac gave 149 fF at tt, 160 fF at ss_cold and 137 fF at ff_hot, a difference of 23 fF against a budget of 10 fF. At a loaded Q near 2200 each femtofarad moves the peak by about 0.044 MHz, so the gain at 2.41 GHz fell 4 to 6 dB under the peak at ff_hot.

## Cause

A scratch .ac (schematic, not kept) with the MIM capacitors replaced by ideal ones of the same tt value showed that 15 of the 18 fF that remained after the first fixes come from the MIM corners (plus and minus 10 %), through the Q cell (CQ in series with CX) and the coupling capacitor with the mixer gate behind it. The junctions on TANK add only about 3 fF of spread. The off idle switch adds about 26 fF but moves by only 2 fF.

## What was tried

- A narrower idle switch (10 um) cut the capacitance but cost channel 1 its rejection (see the note on the idle switch).
- Smaller Q cell capacitors cut the MIM share, but the cell's negative conductance then spread by plus and minus 40 % over the corners, because the junction capacitance at the cascode source took over the tap.

## Fix

- The cascode has two fingers that share the drain on TANK, and the load and its switch have 29 fingers with shared drains.
- A gate capacitor (XVC, 16/0.2 um) on TANK sits near its threshold at the tank's DC level. At ss_cold, with the tank 150 mV lower and the threshold higher, it loses capacitance, and at ff_hot it gains it, which is the opposite of the MIM. An lv device at 0.2 um adds no measurable loss, while a thick-oxide device tried first cost 10 to 40 uS of tank conductance.
- The resonators' Lm was retuned once so that the loaded peaks sit at 2.410 and 2.470 GHz at tt (lna_ac).

The record now gives 5.9 fF of spread (doc/records/tank.md).

## Caveat at the crossings

The trim works only while the MOS and MIM corners move together, as they do in the three locked corners. At ss with best-case passives (crossings record) the MIM is 10 % low and the trim capacitance is low too, so the shifts add. lna_ac then puts the channel 1 peak about 0.6 MHz high and gives 27.1 dB of rejection. The case is listed as crossing-ss-best-passives in signoff/pending. A tank with far less MIM on it, rather than a trim, is what removes it.
