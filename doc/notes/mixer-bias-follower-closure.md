# Mixer bias loop closed by a follower

## What failed

The first constant-gm loop of the mixer closed its bias diode with an NMOS source follower.
The diode `xbd` is one finger of the transconductor under a replica switch finger with its gate at VDD, and the follower ran from the replica switch's drain (bd1) to the common gate (vgm).
In an operating point with both LO pins high, gm of `xgm` moved from 0.488 mS at tt to 0.387 mS at ss_cold (-21 %) and 0.736 mS at ff_hot (+51 %).

## Cause

The replica tail sits at VDD less the switch VGS, about 0.50 V at ss_cold, 0.63 V at tt and 0.82 V at ff_hot, while vgm is 0.52, 0.45 and 0.40 V.
The follower must therefore shift by almost nothing at ss_cold and by about 0.45 V at ff_hot, while its own VGS moves the other way.
At ff_hot its VGS was only 0.16 V, bd1 fell to 0.56 V, and the replica switch went into triode.
The diode then sat at 0.55 V of drain voltage against 0.81 V for the four-finger device of the loop and 0.82 V for `xgm`.
With a drain-induced threshold shift of about 64 mV/V at l = 0.13 um, the loop gave 27 % too much current for its gm and `xgm` carried 27 % more than ten diode fingers.

## Fix

The diode is closed with gain instead of a fixed shift.
bd1 drives a PMOS common-source stage `xpq`, whose source is at VDD, so its VSG is the switch VGS less the replica's drain margin and tracks the tail over the corners.
Its current is mirrored by `xqd` and `xqm` out of vgm, which is fed from the loop's PMOS gate by `xpv` and held at a low impedance by a diode finger `xdd`.
bd1 is the only high-impedance node of the closure and carries a small MIM capacitor to VDD (see the note on the closure ringing).
Both NMOS of the loop then sit within about 65 mV of the tail voltage of `xgm` at every corner, and gm of `xgm` moves by -9.0 % at ss_cold and +10.4 % at ff_hot, which is the spread of the rppd resistor.
