# Subtank datasheet

## Design

Subtank is a two-channel 2.4 GHz on-off-keying receiver front end on IHP SG13G2, for the wake-up radio of a body-worn sensor chip. One RF pin feeds two common-source LNAs, and each LNA is loaded by its own off-chip FBAR resonator, at 2.41 GHz for channel 1 and 2.47 GHz for channel 2. The channel is selected by which LNA is biased, so no switch sits in series with a resonator (the multiplexed LNA of "Multi-Channel Ultra-Low-Power Receiver Architecture for Body Area Networks", sections 2.5 and 4.1.2). Both tanks are AC-coupled to one single-balanced mixer driven by a 2.44 GHz LO, which puts either channel at a 30 MHz IF. Three resistively loaded IF stages with a DC servo follow, and a square-law source-follower detector with a replica gives DET_OUT and DET_REF. The received signal is DET_OUT less DET_REF.

We bias the RF blocks for transconductance rather than current. The LNA input device and its cascode take their bias from a constant-gm loop of their own fingers in the bias block, and the mixer transconductor from a loop of its own fingers inside the mixer. Each loop has an rppd resistor that matches the loads. A beta-multiplier reference biases the IF chain and the detector. After BIAS_EN a precharge pulse diode-connects both LNA loads for about 0.5 us, so their 29 pF gate capacitors reach their levels well before READY.

The IF chain with its servo is the drawn core of the receiver. Each stage's input pair is placed in common centroid with its load resistors standing right above it, interdigitated with dummies at both ends, and every pair of output tracks runs between two supply tracks, so no coupling to another signal net lands on one half only. The servo capacitor is a two by two array of MIM units. Every port is labelled on Metal3 at the left edge. The IF chain's own sign-off checks the layout with the kit's KLayout DRC deck and by LVS against its schematic, and every bench that holds the IF chain simulates its C-only extraction.

A small synchronous controller, `subtank_ctrl`, runs on the sensor chip's 20 MHz clock and sequences the blocks. Its outputs reach the analog top through one kit `sg13g2_buf_1` each.

## Pins

Analog top (`subtank`):

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| RFIN | input | RF input from a 50 ohm source. Each LNA gate is AC-coupled to it by its own MIM capacitor |
| TANK1 | inout | FBAR pad of channel 1 (2.41 GHz). The resonator is placed between the pad and VSS |
| TANK2 | inout | FBAR pad of channel 2 (2.47 GHz). The resonator is placed between the pad and VSS |
| LOP, LON | input | differential LO at 2.44 GHz |
| DET_OUT | output | detector output, which rises with the square of the IF amplitude |
| DET_REF | output | replica baseline of the detector. It matches DET_OUT's no-signal level only to within the detector's and replica's mismatch, which can exceed the step of a small signal, so a slicer's threshold is set for each die (for example from a preamble) |
| BIAS_EN | input | enables the reference, the LNA and mixer gm loops and the precharge pulse |
| LNA_EN1, LNA_EN2 | input | bias the LNA of channel 1 or 2. The load of an idle LNA carries no current, and its tank is held at its operating DC level |
| RX_EN | input | releases the servo integrator. While it is low the integrator capacitors are held at their common mode |
| SERVO_FAST | input | raises the servo gain about tenfold |

Control block (`subtank_ctrl`):

| Pin | Direction | Description |
|---|---|---|
| clk | input | 20 MHz clock of the sensor chip |
| rst_n | input | asynchronous reset, active low. Every output is low during reset |
| enable | input | starts the receiver. It is synchronised by two flip-flops |
| channel[1:0] | input | channel code: 0 selects 2.41 GHz, 1 selects 2.47 GHz, 2 is kept for a third channel and 3 selects none |
| bias_en | output | to BIAS_EN |
| lna_en1, lna_en2 | output | to LNA_EN1 and LNA_EN2 |
| rx_en | output | to RX_EN |
| servo_fast | output | to SERVO_FAST |
| ready | output | the receiver has settled and DET_OUT less DET_REF can be sliced |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | 0 to 70 C |
| RF source | 50 ohm |
| LO | 2.44 GHz differential square wave, 0 to VDD with 40 ps edges, from 50 ohm |
| Detector loads | DET_OUT and DET_REF each into 1 pF |
| Resonators | FBAR off chip between TANK1 or TANK2 and VSS, as modelled in `bench/fbar.spice`: a modified Butterworth-Van Dyke network with Cp = 1 pF, Cm/Cp = 0.055 and a Q of 1000, with a 60 fF pad and a 1 nH bond wire |
| Control clock | 20 MHz |

The FBAR model has the same values at every corner and no temperature coefficient. Its motional values put the loaded peaks at 2.41 and 2.47 GHz at the typical corner.

## Sequence and timing

Cycles are counted from the first clock edge that samples the enable pin high, which comes up to one clock period (50 ns) after the pin. The code must reach the channel pins one clock period before the enable pin does, and reset must be released two periods before, for the selected LNA_EN to rise with BIAS_EN.

| Cycle | Time | Event |
|---|---|---|
| 0 | 0 | the enable pin is sampled high |
| 2 | 0.1 us | BIAS_EN, RX_EN and the selected LNA_EN rise, and the precharge pulse starts |
| 6 | 0.3 us | SERVO_FAST rises |
| 24 | 1.2 us | SERVO_FAST falls |
| 36 | 1.8 us | READY rises |

A channel change at the pins is taken only when two successive synchronised samples agree, so a two-bit change caught on different edges never selects a wrong channel. Counted from the first edge that sees the new code, both LNA_EN are low after edge 2, the new one rises at edge 3 (0.15 to 0.2 us after the pins), and READY is low until edge 22 (1.1 to 1.15 us after the pins). Codes 2 and 3 leave both LNA_EN and READY low. Taking the enable pin low turns every output low at the same synchroniser delay as the start.

## Results

The table below is written by `make datasheet` from the run folders of the last `make signoff`, and the line under it names that run. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, worst-case passives) and ff_hot (1.32 V, 70 C, best-case passives). A row with mismatch samples gives its worst sample, or its range where it has no limit. The gain rows are taken without mismatch. With the mixer transconductor's gm spread over mismatch (see `signoff/pending`), the gain falls below 45 dB on some dies. The source column says where each figure comes from:

- model: the Python error-and-noise model, fed by block simulations at the same corner.
- schematic with the extracted IF chain: Magic's C-only extraction of the drawn IF chain with each set of parallel fingers written as m copies of one finger, and every other block as its schematic with estimated wire loads.
- schematic: the schematics with estimated wire loads.
- logic and flow: the RTL benches in Icarus, and the control block through the OpenROAD flow on ihp-sg13g2 at its slow and fast corners.

The noise figure is an estimate that cascades the LNA and IF-chain .noise results through the mixer's transient conversion gain. Stretch rows are reported and gate nothing. Rows that are not met or not built yet are listed in `signoff/pending`.

<!-- results: begin, generated by make datasheet -->

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| gain_ch1 (dB) | at least 45 | 54.66 | 49.54 | 55.67 | schematic with the extracted IF chain |
| gain_ch2 (dB) | at least 45 | 54.3 | 49.33 | 55.47 | schematic with the extracted IF chain |
| rejection_ch1 (dB) | at least 30 | 35.19 | 32.35 | 34.68 | schematic with the extracted IF chain |
| rejection_ch2 (dB) | at least 30 | 57.71 | 52.17 | 61.84 | schematic with the extracted IF chain |
| noise_figure (dB) | at most 25 | 17.97 |  |  | schematic with the extracted IF chain |
| power (mW) | at most 0.6 | 0.3803 |  |  | schematic with the extracted IF chain |
| if_offset (mV) | at most 2 | 0.7525 (worst of 30 samples) |  |  | schematic with the extracted IF chain |
| if_offset_open (mV) | none, stretch | 1.086 to 47.38 (30 samples) |  |  | schematic with the extracted IF chain |
| servo_corner (kHz) | 200 to 1000 | 591.5 | 417.1 | 792.3 | schematic with the extracted IF chain |
| servo_stability (deg) | at least 60 | 78.92 | 80.32 | 79.18 | schematic with the extracted IF chain |
| startup (us) | at most 6 | 0.9791 | 1.242 | 0.7697 | schematic with the extracted IF chain |
| startup_mismatch (us) | at most 6 | 1.272 (worst of 10 samples) |  |  | schematic with the extracted IF chain |
| bias_start (us) | at most 2 | 0.2493 | 0.5561 | 0.5329 | schematic |
| tank_stability | at most 0.01 | 0.0005055 | 0.0003357 | 0.0008404 | schematic |
| load_damping (%) | at most 10 | 1.11 | 0.9627 | 1.398 | schematic |
| burst_eye (mV) | at least 10 | 77.19 | 64.64 | 84.03 | schematic with the extracted IF chain |
| wakeup_eye (mV) | at least 10 | 79.83 |  |  | schematic with the extracted IF chain |
| model_gain (dB) | at most 1.5 | 0.9571 | 1.211 | 1.186 | model |
| sensitivity (dBm) | at most -60, stretch | -72.53 | -68.59 | -71.9 | model |
| logic_bench | at most 0 | 0 |  |  | logic |
| logic_reset | at most 0 | 0 |  |  | logic |
| flow_setup (ns) | at least 0 | 36.14 |  |  | flow |
| flow_hold (ns) | at least 0 | 0.093 |  |  | flow |
| flow_routing | at most 0 | 0 |  |  | flow |
| channel_change_settle (ns) | at most 500 | 312.8 | 36.59 | 200.2 | schematic |
| lna_ready (us) | at most 1.5 | 0.4812 | 0.6931 | 0.3759 | schematic |
| lna_ready_mismatch (us) | at most 1.5 | 0.9666 (worst of 10 samples) | 1.357 (worst of 10 samples) |  | schematic |
| channel_change_settle_mismatch (ns) | at most 500 | 316.6 (worst of 10 samples) | 41.22 (worst of 10 samples) |  | schematic |
| startup_ready (us) | at most 1.8 | 0.9791 | 1.242 | 0.7697 | schematic with the extracted IF chain |
| startup_ready_mismatch (us) | at most 1.8 | 1.272 (worst of 10 samples) | 1.312 (worst of 10 samples) |  | schematic with the extracted IF chain |
| channel_change_ready (us) | at most 1.05 | 0 | 0 | 0 | schematic with the extracted IF chain |
| model_chain_gain (dB) | at least 45 | 55.62 | 50.75 | 54.48 | model |
| gain_ch1_hot (dB) | at least 45 |  | 46.7 |  | schematic with the extracted IF chain |
| rejection_ch1_hot (dB) | at least 30 |  | 31.96 |  | schematic with the extracted IF chain |
| gain_ch2_hot (dB) | at least 45 |  | 46.47 |  | schematic with the extracted IF chain |
| lna_gain_mismatch_tt (dB) | 7.86 to 10.86 | 8.103 (worst of 10 samples) |  |  | schematic |
| lna_gain_mismatch_ss (dB) | 4.81 to 7.81 |  | 5.014 (worst of 10 samples) |  | schematic |
| rejection_ch1_mismatch (dB) | at least 30 | 34.03 (worst of 10 samples) | 31.79 (worst of 10 samples) |  | schematic |
| tank1_q_mismatch | 0 to 3290 | 2133 (worst of 10 samples) | 2025 (worst of 10 samples) |  | schematic |
| tank2_q_mismatch | 0 to 3290 | 2111 (worst of 10 samples) | 2008 (worst of 10 samples) |  | schematic |
| mixer_gm_mismatch_tt (mS) | 0.417 to 0.51 | 0.2138 (worst of 10 samples) |  |  | schematic |
| mixer_gm_mismatch_ss (mS) | 0.38 to 0.465 |  | 0.1676 (worst of 10 samples) |  | schematic |
| mixer_loop_stability (%) | at most 15 | 21.6 | 14.36 | 33.84 | schematic |
| lna_ac_operating_point | at least 1 | 1 | 1 | 1 | schematic |

From the `.ci/run` of revision 9e489e0 on 2026-12-23, which took 93 minutes, run folder `build/signoff/subtank`. An empty cell is a corner that the row does not name.

The model's parameters, from the block simulations of the ber bench in the same run:

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain, RF pin to detector input, channel 1 (dB) | 55.62 | 50.75 | 54.48 |
| gain, RF pin to detector input, channel 2 (dB) | 55.39 | 50.68 | 54.38 |
| LNA gain, RF pin to mixer gate at 2.41 GHz (dB) | 8.94 | 5.57 | 8.16 |
| LNA 3 dB bandwidth at the mixer gate (MHz) | 1.12 | 1.12 | 1.00 |
| conversion gain, mixer gate to detector input (dB) | 46.67 | 45.18 | 46.33 |
| IF chain gain at 30 MHz (dB) | 37.82 | 37.50 | 37.01 |
| post-mixer 3 dB band, low edge (MHz) | 0.473 | 0.355 | 0.596 |
| post-mixer 3 dB band, high edge (MHz) | 25.1 | 21.1 | 29.9 |
| detector step over mean-square input (1/V) | 1.51 | 1.82 | 1.2 |
| detector output pole (MHz) | 1.58 | 1.31 | 1.93 |
| noise at the detector input, rms (mV) | 32.2 | 31.8 | 29.3 |
| input power for BER 1E-3 at 1 Mbps (dBm) | -72.53 | -68.59 | -71.90 |

The IF chain's own configuration, on its drawn layout:

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| servo_corner (kHz) | 200 to 1000 | 591.5 | 417.1 | 792.3 | schematic with the extracted IF chain |

From the run folder `build/signoff/ifchain`.

<!-- results: end -->

That CI run ended in SIGNOFF OPEN, which is not signed off. The IF chain's configuration passed, and of the receiver's 42 rows the three mixer rows listed in `signoff/pending` failed and every other row passed. All four planted faults of the receiver (logic_no_break, servo_sign, lna_loop_startup and mixer_load_decimal) and the IF chain's layout fault were caught.

## Model

The error-and-noise model (`subtank/model.py`) forms the receiver's gain, its noise at the detector input and the bit-error curve at 1 Mbps from block simulations at the same corner. The ber bench runs them and the curve, and the model bench runs them beside one 0.7 us transient of channel 1 on the analog top, to compare the two gains. Every block simulation uses the netlists of the configuration, so the IF chain is its extraction.

| Block simulation | What the model takes from it |
|---|---|
| .ac and .noise of the analog top at the mixer gate, channel 1 selected, LO pins both high | LNA gain from the RF pin and from the source, its 3 dB bandwidth, noise density at the mixer gate from LO - 300 MHz to LO + 300 MHz |
| .ac and .noise of the analog top with both LNAs idle, LO pins both high | transimpedance from the mixer loads to the detector input and its band, the IF chain's own gain, post-mixer noise density, the transconductor's gm and drain noise, the detector's own output noise |
| transient of the bias, mixer, IF chain and detector, LO running, tone at the mixer gate | conversion gain from the mixer gate to the detector input at 30 MHz |
| transient of the same blocks, LO pins both high, with a 30 MHz tone into the mixer loads | the detector's square-law coefficient and output time constant |

Every .ac and .noise run fails if the chain's differential DC at the detector input exceeds 10 mV, so the chain is never read while one switch is hard on. The gain is the LNA's .ac gain at the channel centre times the conversion gain. The noise at the detector input adds, at each IF frequency, the LNA's noise from both sides of the LO and the transconductor's noise through the conversion gain, shaped by the post-mixer transimpedance, to the post-mixer density. The square-law detector and its output pole turn a tone and that noise into a zero level and a one level, each taken as Gaussian, and a bit is decided at the threshold with the fewest errors, which a slicer must find for each die. The sensitivity is the power available from the 50 ohm source at which the error rate is 1E-3.

The post-mixer transimpedance peaks below 1 MHz and falls 3 dB at 21 to 30 MHz over the three corners, so the 30 MHz IF sits on its upper slope (the model parameters under the results). The model is small-signal, so it ignores the IF chain's limiting, which sets in about 20 dB above the sensitivity. It counts the switches' noise as if both were always on, which is pessimistic, and applies channel 1's conversion gain to channel 2's gain curve.

## Plots

`make datasheet` draws the plots from the same run as the table, and each title names that run.

| File | Shows | Source |
|---|---|---|
| `doc/gain.png` | gain from the RF pin to the detector input against RF frequency, 2.38 to 2.50 GHz, with each channel selected, at tt | model, from the block .ac |
| `doc/ber_curve.png` | bit-error rate of channel 1 at 1 Mbps against input power, -75 to -40 dBm, at the three corners, with the 1E-3 line (rates under 1E-12 are left off) | model |
| `doc/startup.png` | DET_OUT from the enable pin with no RF and the LO pins at common mode, with the enable pin and READY marked, at tt | schematic with the extracted IF chain |
| `doc/burst_eye.png` | DET_OUT less DET_REF for bits 101 at 1 Mbps and -50 dBm on channel 1 from the receive operating point, with the bit centres marked, at tt | schematic with the extracted IF chain |
| `doc/ifchain_layout.png` | the drawn IF chain with its servo, from the GDS (`make layout-picture`) | layout |
