# Narrower idle switch cost channel 1 its rejection

## What failed

The design review suggested a smaller idle switch to cut the junction capacitance on the tank. With 10 um in place of 30 um, channel 1 rejection fell from 32.3 dB to 29.8 dB at tt in a scratch .ac of both channels into the mixer gate (schematic, not kept; lna_ac is its committed successor), with the resonators retuned to the new peak.

## Cause

With channel 1 selected, the idle channel's FBAR is at its own parallel resonance at 2.47 GHz, the tone that channel 1 must reject. The idle input device still couples the RF input into its drain through its gate-drain capacitance, and the idle tank passes that tone to the mixer gate through its coupling capacitor. About 300 ohm of switch no longer holds the idle tank low enough at the FBAR's parallel resonance, where its impedance is far above the 66 ohm of its plate capacitance.

## Fix

The idle switch stays at 30 um (about 100 ohm). The tank capacitance spread is handled by the trim capacitor on TANK instead (see the note on tank capacitance).
