# LO residue at the first IF gates

## What failed

The if_block bench reads the 2.44 GHz component at each first IF gate and across the pair.
At tt each gate carries 2.8 mV, under the 5 mV aim, but the pair carries 5.7 mV differentially, because the two gates swing in opposite phase.
At ff_hot the figures are 3.9 mV and 7.7 mV, where the switches in triode couple more of the LO into the loads.

## Cause

The second pole (about 14.5 kOhm into 45 fF plus the gate) sits near 180 MHz and attenuates the residue at the loads by about 13.
The first-pole capacitors were reduced when the loads were raised, so the residue at the loads grew.

## Fix

Not done in this cut.
A second pole near 120 MHz, or a larger first-pole capacitor with a smaller load, would bring the differential residue under 5 mV at about 0.2 dB of IF gain.
