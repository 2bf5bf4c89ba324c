# Conversion gain after the constant-gm bias

## What failed

With the constant-gm loop, the servo's common mode returned by PMOS sources and the loads raised from 14 to 20 kOhm, the if_block bench gave 41.07 dB at tt against 42.50 dB for the first cut.
The mixer alone gave 8.23 dB against 10.67 dB.
The corners were already flat (40.01 dB at ss_cold, 41.14 dB at ff_hot).

## Cause

The loop sets about 24.5 uA in `xgm` at tt, with gm 0.46 mS, where the first cut had 42.5 uA and 0.68 mS, so gm alone lost 3.3 dB.
The larger loads won back 3.1 dB, but they lowered the first pole to about 70 MHz, and the switches at the lower current have a higher 1/gm against the capacitance of their common node, which loses part of the RF current.
More current in `xgm` would cost the supply budget and, at ff_hot, the headroom of the switches.

## Fix

The gain was moved into the loads and the IF chain:
- mixer loads 21.5 kOhm (`l=83u`), which leaves 66 mV of headroom at ff_hot;
- loads of IF stages 1 and 2 from 25 to 33 kOhm (`l=127u`), stage 3 unchanged for the detector's input level;
- the servo's injection pair resized so that its corner stays in range (see the note on the servo corner).

The bench then gives 43.28 dB at tt, 42.11 dB at ss_cold and 43.46 dB at ff_hot.
