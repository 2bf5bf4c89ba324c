# The noise estimate's conversion transient carried the tanks for nothing

## What was found

The noise estimate took the mixer's conversion gain, MIXIN to the detector input, from a 1 us transient of the whole receiver with a tone at the pin, at the 2 ps step that the tanks need: about 25 minutes of a loaded core in every CI. The figure is a ratio of two amplitudes both read after the tank, so the tank's accuracy does not enter it.

## Change

- The transient now holds the bias block, the mixer, the IF chain and the detector, with the tone fed to MIXIN through the two coupling capacitors (100 fF), at a 5 ps step for the LO edges and the tone.
- `signoff sim signoff/subtank.toml noise --corner tt` on 2026-12-21 (schematic): conversion gain 43.24 dB, noise figure 14.61 dB, against 14.60 dB in the CI run of revision 5fc964d with the whole-receiver transient. The mixer record gives 43.28 dB at tt. The transient had 229,374 points and used 361 s of CPU.
