# LO residue under 5 mV

The LO residue across the first IF pair was 5.7 mV at tt and 7.7 mV at ff_hot in the first cut.
Two changes bring it under 5 mV at every corner:
- the second-pole capacitors were raised from 5.5 to 7.5 um a side, which puts the second pole near 105 MHz;
- the switches stay saturated at ff_hot, so less of the LO reaches the loads through the triode channel.

| Corner | First cut (mV) | Now (mV) |
|---|---|---|
| tt | 5.69 | 3.24 |
| ss_cold | 4.04 | 2.36 |
| ff_hot | 7.73 | 4.44 |

The larger capacitors cost about 0.2 dB of IF gain at 30 MHz.
ff_hot keeps the least margin, 0.56 mV.
