# Mixer conversion gain below 14 dB

## What failed

With 12 kOhm loads the mixer gave 9.8 dB from MIXIN to the first IF gates in the if_block bench at tt, against about 14 dB planned.

## Cause

The same mixer scaled to a 244 MHz LO gives 13.1 dB, close to (2/pi) gm R_L less the load pole, so about 2.3 dB is lost at 2.44 GHz alone.
The RF current is shared with the capacitance of the switch common node (about 30 fF against 1/gm of the on switch), and the 40 ps LO edges take a fifth of each half period.
Smaller switches do not help (4 um switches gave the same gain), because their 1/gm rises as their capacitance falls.
A further 0.5 dB is lost in the two output poles and in the first IF pair's gate capacitance.

## Fix

The loads were raised to `l=54u` (about 14 kOhm) and the first-pole capacitors reduced to keep the pole near 100 MHz, which gains about 1 dB.
Higher loads are not taken, because the load level also sets the drain headroom of the servo injection pair, which is near 0.15 V at tt.
The coupling divider at MIXIN loses 7.3 dB rather than the planned 9 dB, which recovers part of the shortfall at the chain level.
The if_block bench then gives 10.7 dB at tt.
The remaining gap is open and is carried in the block's figures.

## Open at ff_hot

At ff_hot the same bench gives only 6.4 dB.
The transconductor carries about 62 uA there, because the reference current on VG_MIX rises by about 37 %, and the load drop grows to about 0.5 V.
The switch common node follows the LO high level at VDD less the switch VGS (about 0.75 V), while the loads sit near 0.80 V, so the on switch is in triode.
The drop across the loads must stay below the switch VGS less its saturation voltage (about 0.35 V) at every corner.
A mixer bias that holds the load drop over corners, or a smaller load with the gain found elsewhere, is needed and has not been tried.

## Fixed with the gm bias

The mixer transconductor is now biased by a constant-gm loop of its own, and the servo injection's common mode no longer flows in the loads (see the notes on the mixer gm bias and the servo corner). The if_block bench gives 43.3 dB at tt, 42.1 dB at ss_cold and 43.5 dB at ff_hot from MIXIN to the detector input, with the switches saturated at every corner (doc/records/mixer.md).
