# Mixer bias loop rang after a step

## What failed

A 0.3 uA current step into vgm, with the loop settled and both LO pins high, rang with a period of about 55 ns at ff_hot.
With 0.6 pF from bd1 to VDD the first undershoot was 0.4 of the first peak, and with 1.5 pF it grew to 0.7.

## Cause

`xpv` feeds vgm from the loop's PMOS gate, so a rise of vgm pulls pg down through `xbk` and makes `xpv` source more into vgm.
That path has more gain than the diode finger `xdd` that loads vgm, so vgm is held only by the closure through bd1, `xpq` and the NMOS mirror.
A larger capacitor on bd1 slows that closure and lets the positive path act for longer, which is why more capacitance rang more.

## Fix

The capacitor on bd1 was reduced to 6 by 6 um (about 55 fF).
The same step then gives a first undershoot of 0.04 of the peak at ff_hot and none at ss_cold, and the loop still starts within 0.45 us of EN at every corner.
