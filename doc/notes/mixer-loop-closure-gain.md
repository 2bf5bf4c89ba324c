# The mixer's gm loop oscillated with five diode fingers

## What failed

With the bias diode at five fingers and the old 55 fF on bd1, the mixer's constant-gm loop oscillated at about 31 MHz and grew (mixer_loop, tt). With a larger capacitor alone it still overshot 30 % at ff_hot.

## Cause

The closure's gain at DC rose from 47 to 56 dB, which moved its crossover past the poles at q and vgm.

## Fix

bd1 carries about 1 pF (xcq, 26 by 26 um) in series with 10.3 kOhm (xrz), whose zero restores the phase before those poles. mixer_loop steps 0.1 uA into MIXIN and reads the overshoot of the mirror gate q: 8.5 %, 7.8 % and 10.9 % at tt, ss_cold and ff_hot, against 21.6 %, 14.4 % and 33.8 % for the first cut. A loop broken at xpq's gate in a scratch netlist gave 68, 72 and 60 degrees of phase margin and 10 to 12 dB of gain margin. The row mixer_loop_stability asks for under 15 %. The compensated closure was taken out with attempt 1 (design note on the mixer gm over mismatch, attempt 1), so the present loop overshoots 21.6, 14.4 and 33.8 % again and the row is listed.

A second design failure in the same change: the first fit drew 40.3 uA with both LO pins high, over the 40 uA plan, because xdd was 1 um wide and xpv three fingers. xdd is now 0.3 um and xpv two fingers.
