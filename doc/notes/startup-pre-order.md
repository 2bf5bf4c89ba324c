# PRE must fall before the servo leaves its fast mode

## Cause

The bias block's precharge pulse PRE ends when a reference current has charged its timer capacitor, so its length follows the corner. SERVO_FAST is counted by the control block and ends at cycle 24, 1.2 us after the enable pin. At ss and 0 C PRE falls 0.91 to 0.94 us after BIAS_EN, about 0.1 us before the fast mode ends. The end of PRE steps the tanks and both detector outputs (design note on the precharge kick), and the chain relies on the fast servo to absorb that step. Nothing checked that order, so a slower reference or an earlier FastEnd would have let PRE fall in normal mode. The only symptom would then have been a later settling figure.

## Fix

The startup bench writes PRE and SERVO_FAST beside DET_OUT, with the supply, into its waveform file. Its post-processing (`python3 -m subtank.measure settle`) prints both times from the enable pin as pre_fall_us and fast_end_us, taking each as the last fall through half the supply. It fails the run, with no figure printed, if PRE falls later than the fast mode ends, if either signal never rises or is still high at the end, or if the file lacks either column. The stimulus is unchanged. The unit tests of the measurement module cover a run in which PRE falls first and one in which it falls 100 ns after the fast mode ends.

## Run

`signoff sim signoff/subtank.toml startup --corner ss_cold --samples 0 --schematic` gives pre_fall_us = 1.042 and fast_end_us = 1.2125, so PRE falls 0.17 us before the fast mode ends. PRE rises 0.113 us after the pin, so the pulse lasts 0.93 us. The settling time was 1.266 us. We used the schematic IF chain because the drawn one did not match the schematic at the time, and we ran no other corner and no mismatch sample.
