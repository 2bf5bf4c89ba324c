# Mixer transconductor ran at twice its current

## What failed

The first mixer netlist drew the transconductor as one finger, `w=10u l=0.13u ng=1`, on VG_MIX.
At tt it carried 87 uA instead of 40 uA, while the 1 um reference device in the bias block carried its 4 uA.

## Cause

The reference is a 1 um wide device and the narrow-width effect raises its threshold.
At the VG_MIX level (0.48 V at tt) a 10 um wide finger sits about 40 mV further into inversion, so the current ratio is about 22 rather than 10.

## Fix

The transconductor is drawn as ten 1 um fingers (`w=10u ng=10`), the same finger width as the reference.
It then carries 44.8 uA at VDS = 0.6 V with 4 uA in the reference, and its gate capacitance is unchanged.
