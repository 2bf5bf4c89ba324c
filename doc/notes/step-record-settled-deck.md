# Step halving on the settled gain deck

## What was found

`make record-step` on 2026-12-22 (revision 903e396, and again on revision 605bd5e with the same figures; schematic with the extracted IF chain, tt) ran rf_ch1 at its 2 ps step and at 1 ps. The 2 ps run reads the selected gain 0.283 dB low (48.542 against 48.825 dB) and the rejection 0.349 dB low (30.312 against 30.661 dB). The design review's aim for the step is agreement within 0.2 dB, so the record now says no. The record of 2026-12-20 (schematic IF chain, 1 us from rest) had read the 2 ps gain 0.114 dB high.

## Cause

The trapezoidal rule at a fixed step h answers a tone f as the circuit answers tan(pi f h)/(pi h), which is higher by the fraction (pi f h)^2/3. At 2.41 GHz that is 0.184 MHz at 2 ps and 0.046 MHz at 1 ps. A single resonance with a loaded Q of 2200 has a half bandwidth of 0.55 MHz and would read 0.46 dB and 0.03 dB low. The tank, its Q cell and the LNA are not one bare resonance, and the measured step error is smaller, but it has the expected sign and size (the kit and tool notes, section ngspice, give about 0.3 dB at 2 ps for this tank).

The old runs had not settled in their window: the tone was still building up in its tank, and the LO's start was still ringing it (design note on the resonator start). That error was of the same size and hid the step's. With the resonator started in its steady state the step error is the main difference left in the gain. The rejection at tt also carries the error of the IF chain's drifting DC in the window, at each step (design note on the resonator start), so its step difference is not the step's alone.

## What it means for the rows

Both gain_ch1 and rejection_ch1 read lower at 2 ps than at 1 ps, so the 2 ps figures that CI holds against the limits are below the finer ones. No row is read in its favour.

## Rerun with the new IF chain

`make record-step` on the working tree with the IF chain's new loads and drawing (2026-12-22) gave 54.120 dB at 2 ps against 54.406 dB at 1 ps for the gain, and 32.321 against 32.607 dB for the rejection, so both read 0.286 dB low. The cost record of that run reads 2.89 ms a point, because the crossings record ran beside it on every core.

## Not done

The aim stays open in `signoff/pending` (step-halving). Two ways out were not taken in this revision:

- The rf benches at 1 ps. That doubles their 1.4 M points each, about 235 more minutes of CPU a CI run at the cost per point of the CI run of revision 8b1e872.
- The tone driven at atan(pi f h)/(pi h), so that the tank answers it as it answers f at the 2 ps step. That changes the stimulus of the gain rows, so it has to be compared with the 1 ps deck on gain and rejection at the worst corner before it stands in.
