# LNA bias over mismatch

## What failed

The LNA's constant-gm loop took its replica from single fingers. Over ten mismatch samples at ss_cold, lna_ac gave an LNA current of 45.2 to 127.8 uA (sigma 25.9 uA), a gain from the RF pin to the mixer gate of 1.70 to 9.54 dB (sigma 2.4 dB) and channel 1 rejection of 25.9 to 31.6 dB, although every row passed at the three corners (`signoff sim` of lna_ac with ten samples at ss_cold, schematic, revision b99e49c).

## Cause

XLB, one 1.2 by 0.2 um finger, has about 8 mV of threshold sigma. Its error reaches the LNA current twice and with the same sign: a higher threshold raises the loop's current, and VG_LNA, which carries the higher VGS, then gives the input device more current again. The input device copies XLB at a gm/Id of about 17 /V, so 8 mV alone is about 14 %. The Q cell multiplies every change of the cascode's gm, so 10 % of current costs about 0.8 dB of gain.

We found the share of each device by turning off the mismatch of one device at a time (the kit's mm_ok instance parameter, scratch runs of lna_ac with ten samples at tt, with an eight-finger XLB):

| Mismatch off on | LNA current over ten samples (uA) |
|---|---|
| none | 81.7 to 107.5 |
| XLB | 90.6 to 100.8 |
| XLA | 80.0 to 103.9 |
| XM1 | 80.6 to 104.5 |
| XPA and XPB | 81.7 to 102.4 |

## Fix

XLB has twelve fingers at the input device's current density (45 uA at tt), XLA 32 fingers at a sixth of that current, set by a mirror ratio of six, and the loop drop is about 0.1 V. XCA has eight fingers so that XLA stays 41 mV above its saturation edge at ss_cold (with two fingers it was 10 mV into triode there). Over the same ten samples (`signoff sim signoff/subtank.toml lna_ac`, schematic, on the submitted revision):

| Corner | LNA current (uA) | Gain (dB) | Gain sigma (dB) | Channel 1 rejection (dB) |
|---|---|---|---|---|
| tt | 95.7 to 115.3 | 8.10 to 10.11 | 0.64 | 34.03 to 34.94 |
| ss_cold | 72.9 to 90.1 | 5.01 to 6.93 | 0.61 | 31.79 to 32.54 |

The no-mismatch gains are 9.36 and 6.31 dB, so every sample lies within 1.5 dB (rows lna_gain_mismatch_tt and lna_gain_mismatch_ss), the lowest by 0.24 and 0.20 dB. The sigma is a little over the 0.6 dB that was expected; part of it is the mixer's input, whose bias still spreads over mismatch (design notes on the mixer gm over mismatch). A sixteen-finger XLB took another 15 uA and gave a sigma of 0.54 and 0.56 dB, which was not worth the current.

The loop costs 53 uA instead of 7.6 uA, about 54 uW more at tt. The bias block's planned 20 uA is passed on purpose: without it one die in ten at ss_cold loses about 5 dB of gain and 4 dB of channel 1 rejection, and the receiver stays well under the 0.6 mW limit.
