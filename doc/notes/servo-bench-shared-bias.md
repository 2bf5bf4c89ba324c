# Servo bench: the broken loop leaked into the closed loop

## What failed

With the drawn IF chain in place, the servo bench at tt gave a closed-loop corner of 606 kHz and a passband of 36.35 dB, while the IF chain's own configuration, whose bench holds the closed loop alone with the same neighbours, gave 524 kHz and 35.76 dB on the same extraction.

## Cause

The bench holds two copies of the chain, one with its loop closed and one with it broken, and excites both in the same AC analysis. Both took VBN from one bias cell. In the schematic the differential test signals cancel at the tails, but the extracted chain's parasitics are not symmetric, so some of the broken loop's test current reached the closed loop through the tails and VBN. Zeroing the broken loop's test current in a copy of the deck gave 524.8 kHz.

## Fix

Each loop now has a bias cell of its own, and the bench gives 524.9 kHz and 35.76 dB at tt, equal to the chain's own bench.
