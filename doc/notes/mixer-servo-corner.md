# Servo corner at its upper limit after the mixer loads were raised

## What failed

With the mixer loads raised to 21.5 kOhm, the first IF loads to 30 kOhm and the injection tail cut to two unit sinks, the servo bench gave a high-pass corner of 998 kHz at ff_hot against the specification's 1000 kHz, with a fast-mode phase margin of 61.5 degrees.
At tt the corner was 690 kHz and at ss_cold 462 kHz.

## Cause

The servo's loop gain is the injection pair's gm times the mixer load times the chain gain.
The tail was cut from 15 to 10 uA to keep the correction range with the larger loads, but the 4/0.5 um pair stayed in weak inversion, where its gm falls only with the current.
The load and chain gain rose by more than the tail fell, so the corner rose by about half.

## Fix

The injection pair is drawn as 2/1 um devices, the same gate area, in moderate inversion at 5 uA, which lowers its gm by about a third.
The IF loads were then raised to 33 kOhm for the conversion gain, and the servo bench gives 531 kHz and 71.2 degrees at tt, 359 kHz and 74.7 degrees at ss_cold, and 746 kHz and 69.0 degrees at ff_hot.
The first cut gave 509, 343 and 720 kHz with 78.7, 81.2 and 77.0 degrees.
