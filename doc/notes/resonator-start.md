# Resonator start in the gain transients

## What was found

The gain benches (rf_ch1, rf_ch2) and the model's transient of the analog top ran 1 us per tone and measured the last 300 ns, so 69 % of every run came before its window. Sliding 100 ns windows over the data of the CI run of revision 50d2b37 show that the circuit had not settled even then:

- The selected tone was still building up in its tank, whose envelope time constant is near 0.2 to 0.3 us. At tt the selected gain of channel 1 read 48.32 dB in the 100 ns window from 0.69 us and 48.49 dB in the one from 0.89 us.
- The LO starts at full swing at t = 0, which rings the selected tank at its own frequency. That ringing lands on the 30 MHz IF exactly where the tone does and decays with the same time constant. It is small beside the selected tone but of the size of the other channel's tone: with channel 2 selected at tt the other tone read 7.21 dB in the window from 0.69 us and 3.64 dB in the one from 0.89 us.
- The step that ends the servo's fast mode and the servo's slow recovery in normal mode leave a drifting DC, which leaks into the Fourier amplitude of a short window.

So the old deck read the selected gain low by 0.1 to 0.2 dB and the rejection low by an amount that depends on the phase of the ringing.

## Change

- Each tone starts with the selected resonator in its steady state (`bench/tone_start.ngs`). An .ac run at the operating point gives the motional capacitor's voltage for the tone, at the frequency tan(pi f h)/(pi h) that the trapezoidal rule at the fixed step h answers for f. The source's phase puts t = 0 where the motional current crosses zero, so the whole state is that voltage, which a 0 V source in the motional branch (VM in `bench/fbar.spice`) holds in the operating point and releases in the first picosecond.
- The gain benches let the LO swell from zero over 100 ns along a raised cosine (`lo_swell` in `bench/lo.inc`), so its start has no spectrum at the tanks' frequencies, 30 MHz away. The eye benches keep the LO at full swing from t = 0, as their rows state.
- SERVO_FAST is high for the first 0.2 us instead of 0.3 us, and the window is 0.4 to 0.7 us. Each transient is 0.7 us instead of 1 us. The power row averages the same window.
- The conversion transient of the mixer and IF chain (no tank, PWL LO) takes the same fast mode and window.

The .ac that gives the state runs at the deck's operating point, where the LO pins sit at their common level and each switch carries half the mixer tail. `bench/tone_start.ngs` first takes that operating point, prints the IF chain's differential DC at the detector input and fails above 10 mV, as the model's .ac and .noise runs do, and the rf decks write a tone's data only when it passes (the model's transient of the analog top fails on the error line). In a run by hand of rf_ch1 at ss_cold and in `signoff sim` of the model bench at ff_hot it read under 1 nV on the schematic with the extracted IF chain, which carries no mismatch in these benches.

## Evidence

Copies of the ss_cold run folders of rf_ch1 and rf_ch2 from that CI run, with the changes above, were run by hand for 0.8 us with every point saved, and the same runs with no tone gave the tone-independent part alone. The 30 MHz content at the detector input with no tone, in 300 ns windows:

| Window start (us) | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 |
|---|---|---|---|---|---|
| No tone, channel 1 selected (uV) | 241.7 | 25.3 | 5.0 | 5.6 | 0.6 |
| Other tone, channel 1 selected (uV) | 357.3 | 607.0 | 586.5 | 577.5 | 582.5 |
| Other tone, channel 2 selected (uV) | 227.2 | 121.1 | 107.4 | 106.2 | 108.1 |

Without the LO swell the other tone with channel 2 selected still read 193.7 uV at 0.4 us and 167.2 uV at 0.5 us, falling as the ringing decayed. With it, the figures in windows from 0.4 us on agree:

| Figure at ss_cold (dB) | Window from 0.40 us | 0.45 us | 0.50 us | Old deck, 0.69 to 1 us |
|---|---|---|---|---|
| Selected gain, channel 1 | 46.044 | 46.049 | 46.055 | 45.876 |
| Other tone, channel 1 selected | 15.138 | 15.004 | 15.078 | 15.356 |
| Selected gain, channel 2 | 45.707 | 45.727 | 45.722 | 45.619 |
| Other tone, channel 2 selected | 0.394 | 0.301 | 0.458 | 2.721 |

The conversion transient at ss_cold (`subtank.model` conversion deck from the same CI run, by hand) read 39.049 dB in the 0.4 to 0.7 us window with the fast mode ending at 0.2 us, 39.054 dB from 0.5 us and 39.082 dB from 0.7 us, against 39.081 dB from the old deck.

## Settled reference

Copies of the committed rf_ch1 and rf_ch2 decks at ss_cold (revision 903e396) and of rf_ch1 at tt (revision 605bd5e), taken from run folders of `signoff sim` and stretched by hand to 2 us a tone with the same start, give the figures in 300 ns windows below. The 0.4 us window is the one that the rows use, and the window from 1.7 us stands for a fully settled run. The other tone of rf_ch2 was not kept: that run was stopped for want of memory (design note on the save list of the gain decks).

| Figure (dB) | From 0.4 us | 0.7 us | 1.0 us | 1.7 us |
|---|---|---|---|---|
| Selected gain, channel 1, ss_cold | 46.044 | 46.066 | 46.070 | 46.069 |
| Other tone, channel 1 selected, ss_cold | 15.138 | 15.003 | 15.032 | 15.079 |
| Rejection, channel 1, ss_cold | 30.907 | 31.064 | 31.038 | 30.990 |
| Selected gain, channel 2, ss_cold | 45.708 | 45.735 | 45.740 | 45.742 |
| Selected gain, channel 1, tt | 48.542 | 48.550 | 48.550 | 48.548 |
| Other tone, channel 1 selected, tt | 18.230 | 17.404 | 17.165 | 17.051 |
| Rejection, channel 1, tt | 30.312 | 31.146 | 31.385 | 31.497 |

The 0.7 us deck reads the selected gains within 0.03 dB of the settled run and low. It reads the rejection of channel 1 low as well, by 0.08 dB at ss_cold and by 1.19 dB at tt, so its worst corner for that row is tt (30.31 dB) where the settled run's is ss_cold (30.99 dB). No row is read in its favour.

The error at tt is the IF chain's DC, which is still drifting in the window. The step that ends the servo's fast mode leaves a differential DC of 2.6 mV at 0.4 us at tt (-0.2 mV at ss_cold), which decays in the servo's slow mode. A straight line fitted to the other tone's window at tt falls by 3.2 mV from 0.4 to 0.7 us, and a ramp of that size across nine IF periods has a 30 MHz Fourier amplitude near 110 uV, beside about 700 uV of the other tone at the detector input. With that line taken out of each window (by hand, on the same data), the other tone at tt reads 16.982, 16.976 and 16.976 dB in the windows from 0.4, 0.7 and 1.7 us, and at ss_cold 14.961, 15.024 and 15.025 dB. Detrending the window in the measurement, or ending the fast mode nearer the servo's own DC, would take the error out. Neither was done here, because both change how the gain rows are measured.

## Cost

Each gain bench runs 1.4 us of its 2 ps step instead of 2 us (0.70 M points instead of 1.0 M), and the model's transient 0.7 us instead of 1 us.

The committed decks, run with `signoff sim signoff/subtank.toml rf_ch1 --corner ss_cold` (and rf_ch2, model) on the schematic with the extracted IF chain, give gain_ch1 46.044 dB, rejection_ch1 30.907 dB, gain_ch2 45.708 dB, rejection_ch2 45.313 dB and power 0.2031 mW, against 45.876, 30.520, 45.619, 42.898 dB and 0.2031 mW from the old decks in the CI run of revision 50d2b37. The model bench there gives a transistor gain of 46.044 dB, a model gain of 46.208 dB and model_gain 0.164 dB (0.34 dB before). Its top transient took 1280 s of CPU and its conversion transient 296 s, with three runs sharing the machine.

## Model gain at ff_hot

In the CI run of revision 8b1e872, model_gain rose at ff_hot from 0.42 dB to 0.69 dB while it fell at tt and ss_cold. `signoff sim signoff/subtank.toml model --corner ff_hot` on revision 903e396 gives a model gain of 49.922 dB and a transistor gain of 50.609 dB (0.687 dB). In the CI run of revision 50d2b37 the model gain was 49.95 dB and the transistor gain of the old deck 50.37 dB. The model moved by 0.03 dB and the transistor gain by 0.24 dB, which is the old deck's low reading. At ff_hot the model lies below the transistors, so reading them right widens the gap, and at tt and ss_cold it lies above them, so the gap narrows.
