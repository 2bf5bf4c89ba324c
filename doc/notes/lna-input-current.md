# LNA input current low because of drain-induced barrier lowering

## What failed

The first input device was 30 um of 0.13 um fingers mirrored from a diode of one finger. The diode sits at about 0.47 V of drain voltage and the input device at about 0.3 V, and the channel drew 84 uA instead of 100 uA at tt.

## Cause

At 0.13 um the drain-induced barrier lowering is strong, so the mirror ratio depends on the drain voltage of the input device, which the cascode sets.

## Fix

The input device and its diode in the bias now use 0.2 um fingers of exactly the same width (1.2 um), and the input device has 29 fingers. The channel draws 102.9 uA at tt. The narrow-width effect is also removed from the ratio because every finger has the same geometry. The same rule is used for the PMOS load and its replica (0.76 um fingers since the gm bias, 0.55 um before) and for the load switch and its replica (0.8 um fingers).
