# IF chain gain short at 30 MHz

## What failed

With input pairs of `w=10u l=0.5u ng=2` the chain's passband peak was 31.1 dB, but the gain at 30 MHz was only 29.7 dB, and the servo bench did not show it because it reports the peak.
An earlier trim had also been made against an ideal 5 uA bias into a diode, which gave about 6 uA per unit sink at the tails' VDS, so the gain fell a further 2.4 dB once the real bias cell was used.

## Cause

Each stage load (about 25 kOhm) saw the next pair's gate capacitance, about 60 fF with the Miller part, so every stage had its pole near 100 MHz and lost about 0.4 dB at 30 MHz.

## Fix

The input pairs were shortened to `l=0.3u`, which cuts the gate capacitance and raises gm/Id at 7.5 uA from 23 to 24 1/V.
The load resistors were trimmed to `l=96u` against the real bias cell.
The chain now gives 31.3 dB at 30 MHz at tt, and the offset bench prints the 30 MHz gain beside its figures.
