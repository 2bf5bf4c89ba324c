# Mixer bias drew current with EN low

## What failed

In the start-up deck the mixer drew 1.6 uA from VDD while EN was low, on top of its load resistors.

## Cause

EN low holds the loop's PMOS gate at VDD, so nothing charges bd1, the high-impedance node of the diode closure.
bd1 discharged through the replica switch and the bias diode, and the PMOS stage `xpq` on bd1 then conducted into its NMOS diode.

## Fix

A second enable PMOS, `xmoffq`, holds bd1 at VDD while EN is low, which turns `xpq` off.
The mixer then draws 23 to 42 nA with EN low over the three corners, which is leakage.
vgm is not driven in that state and settles between 0.05 and 0.3 V, where the transconductor is in deep weak inversion.
