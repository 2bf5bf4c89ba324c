# Subtank

Subtank is a two-channel 2.4 GHz on-off-keying receiver front end on IHP SG13G2, meant for the wake-up radio of a body-worn sensor chip. One RF pin feeds two common-source LNAs, each loaded by its own off-chip FBAR resonator (2.41 and 2.47 GHz), and the channel is selected by which LNA is biased, so no switch ever sits in series with a resonator. Both tanks are AC-coupled to one single-balanced mixer driven by a 2.44 GHz LO, so either channel lands at a 30 MHz IF. Three resistively loaded IF stages with a DC servo follow, and a square-law source-follower detector with a replica gives DET_OUT and DET_REF. A small synchronous controller sequences the blocks.

The RF blocks are biased for transconductance rather than current. The LNA input device and its cascode take their bias from a constant-gm loop of their own fingers in the bias block, and the mixer transconductor from a loop of its own fingers inside the mixer, each with an rppd resistor that matches the loads. A beta-multiplier reference biases the IF chain and the detector. After BIAS_EN a precharge pulse diode-connects both LNA loads for about 0.5 us, so their 29 pF gate capacitors reach their levels well before READY.

```
            TANK1 (FBAR 2.41 GHz)                        LOP LON
                |                                           |  |
RFIN --+--> [lna ch1] --50f--+                              v  v
       |                     +--> MIXIN --> [mixer + gm loop] --> IFP/IFN --> [ifchain + servo] --> [detector] --> DET_OUT, DET_REF
       +--> [lna ch2] --50f--+                 ^                                  |
                |                              +---------- servo injection -------+
            TANK2 (FBAR 2.47 GHz)

clk rst_n enable channel[1:0] --> [subtank_ctrl] --> BIAS_EN LNA_EN1 LNA_EN2 RX_EN SERVO_FAST (each through sg13g2_buf_1), READY
[bias] beta multiplier and LNA constant-gm loop (rppd) with start-up --> VBN, VG_LNA, VCASC, VREP, PRE
```

## Results

The rows below come from the schematic netlists (estimated wire loads, no layout) in the `signoff run signoff/subtank.toml` of one `.ci/run` on a clean clone of revision 5fc964d, which ended in SIGNOFF OPEN after 51 minutes. The noise figure is an estimate, as the specification allows. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, worst-case passives) and ff_hot (1.32 V, 70 C, best-case passives).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gain_ch1 (dB) | at least 45 | 50.90 | 48.82 | 52.44 | met |
| gain_ch2 (dB) | at least 45 | 50.60 | 48.56 | 52.30 | met |
| rejection_ch1 (dB) | at least 30 | 31.18 | 30.53 | 32.11 | met |
| rejection_ch2 (dB) | at least 30 | 45.42 | 43.00 | 50.93 | met |
| noise_figure (dB, estimate) | at most 25, tt | 14.60 | | | met |
| power (mW) | at most 0.6, tt | 0.298 | | | met |
| if_offset (mV, 30 samples) | at most 2 | 0.82 worst | | | met on the schematic |
| if_offset_open (mV, 30 samples) | stretch | 1.50 to 39.9 | | | reported |
| servo_corner (kHz) | 200 to 1000 | 530.6 | 359.2 | 745.7 | met |
| servo_stability (deg) | at least 60 | 71.2 | 74.7 | 69.0 | met |
| startup (us) | at most 6 | 1.19 | 1.76 | 0.83 | met |
| startup_mismatch (us, 10 samples) | at most 6 | 2.46 worst | | | met |
| bias_start (us, every loop) | at most 2 | 0.35 | 0.47 | 0.34 | met |
| tank_stability | at most 0.01 | 0.00028 | 0.00026 | 0.00039 | met |
| load_damping (%) | at most 10 | 1.59 | 1.39 | 1.87 | met |
| burst_eye, wakeup_eye (mV) | at least 10 | | | | benches not written yet |
| model_gain, sensitivity | | | | | model not built |
| logic_bench, logic_reset | 0 | 0, 0 | | | met |
| flow_setup, flow_hold (ns) | at least 0 | 36.141, 0.094 | | | met |
| flow_routing | 0 | 0 | | | met |
| channel_change_settle (ns, own row) | at most 500 | 28 | 391 | 30 | met |
| lna_ready (us, own row) | at most 1.5 | 0.62 | 0.93 | 0.49 | met |

The load_damping figure is read at the load gate, which is the tank's DC level averaged by R_B C_B. The tank node itself first jumps by the step current over its mid-band conductance before the loop acts, by 28 to 53 mV for the bench's 2 uA step, and that jump is printed beside it. Channel 1 rejection holds the row at every corner but stays under 31 dB at ss_cold.

Records for the design review, all from the schematic and outside CI, each written by its make target:

| Record | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `doc/records/bias.md` | gm of the LNA input device (mS) | 1.921 | 1.703 (-11.4 %) | 2.188 (+13.9 %) |
| | gm of the LNA cascode (mS) | 1.394 | 1.243 (-10.9 %) | 1.609 (+15.4 %) |
| | gm of the mixer transconductor (mS) | 0.441 | 0.406 (-8.0 %) | 0.473 (+7.2 %) |
| `doc/records/mixer.md` | conversion gain, MIXIN to detector input (dB) | 43.28 | 42.11 | 43.46 |
| | LO residue across the first IF pair (mV) | 3.24 | 2.36 | 4.44 |
| | switch headroom (mV) | 166 | 259 | 66 |
| `doc/records/tank.md` | capacitance on TANK (fF) | | 175.25 | 169.39 |

The LNA's gm misses the 10 % aim of the design review, mostly through the rppd sheet spread itself (listed as gm-spread). The tank capacitance moves by 5.9 fF against its 10 fF budget. `doc/records/crossings.md` holds the shortest bench of each block at the four crossings of the corner ranges, where one case misses (listed as crossing-ss-best-passives). The step-halving record (`doc/records/step.md`) and the eye records (`doc/records/eyes.md`) are from the first cut and were not rerun on this revision.

## Set-up and use

Two commands do all the set-up (they install pytest and matplotlib if they are missing and build the control block for co-simulation):

```
make burst    # the receiver in its receive state, typical corner: bits 101 at -50 dBm on channel 1; prints eye_mv, draws build/burst/burst_eye.png
make test     # unit tests of the measurement and record modules, and the RTL benches
```

`make burst` takes about half an hour on one core, because the FBAR tanks need a 3 ps step over its 3.21 us; `CORNER=ss_cold` runs another corner. The tools must be on the PATH: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog, Python 3 with NumPy, the OpenROAD flow scripts in `$FLOW_HOME` for the logic, and `signoff`.

`signoff` is the project's sign-off tool and is needed to run any bench. Only a run that ends in SIGNOFF PASS is signed off. `make signoff` runs `signoff run signoff/subtank.toml` over every locked row at the three corners, and CI runs exactly that after the unit tests. It now ends in SIGNOFF OPEN, because the rows and parts in `signoff/pending` are not met or not built yet.

Other targets:

| Target | What it runs |
|---|---|
| `make sim BENCH=rf_ch1 CORNER=ss_cold` | one bench at one corner |
| `make packet` | the whole receiver with its logic at tt: channel 1 bits, a channel change at the pins, channel 2 bits (about two hours on one core, outside CI) |
| `make logic` | the RTL benches in Icarus |
| `make record-step`, `make record-tank` | the design-review records in `doc/records/` (the step record also writes the cost per point) |
| `make record-bias`, `make record-mixer` | gm and current of the RF devices, and the mixer's conversion gain, LO residue and headroom, at the three corners |
| `make record-crossings` | the shortest bench of each block at the four corner crossings, from `bench/crossings/subtank.toml` (about 25 minutes) |
| `make record-ci` | the CI record `doc/records/ci.md`, from the run folders and the wall time that the last `.ci/run` left in this tree |
| `make plots` | the datasheet plots `doc/burst_eye.png` and `doc/packet_eye.png`, from the last burst and packet runs (or `BURST_RUN`, `PACKET_RUN`) |

## Layout of the project

| Path | Contents |
|---|---|
| `ip/` | one SPICE file a block (`bias`, `lna`, `mixer`, `ifchain`, `detector`) and the top level `subtank` |
| `rtl/` | `subtank_ctrl`, its d_cosim wrapper and build script |
| `bench/` | ngspice benches, the FBAR model, the shared fixtures, `bench/long/` for the long packet record and `bench/crossings/` for the corner crossings |
| `subtank/` | the measurement module, the noise estimate and the record writer |
| `flow/` | the control block through the OpenROAD flow on ihp-sg13g2 |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | unit tests, RTL benches and planted faults |
| `doc/` | design review, design notes and records |

## Benches and CI time

Every bench is a plain ngspice deck, or a short command where a figure needs several analyses. Signals enter through 50 ohm with real edges, the LO sits at VDD/2 for the operating point and switches from t = 0, and the tank benches use trapezoidal integration at a 2 ps (gain and rejection) or 3 ps (eyes) maximum step.

The per-point cost sets the bench plan. ngspice spends about 10 us on each evaluation of a PSP transistor here, and at the step the tanks need the receiver costs 1.7 ms a time point on an idle core without its logic (an rf_ch1 run at tt, 527,054 points in 898 s) and 2.6 ms with the machine loaded (`doc/records/cost.md`). With the logic, its d_cosim bridges and five kit buffers it cost 2.2 to 2.5 ms a point in the burst runs, which shared the machine (`doc/records/eyes.md`). The gain and rejection benches (two 1 us transients at 2 ps) therefore take about 30 minutes each, and CI runs all six of them in parallel.

The LNA start-up and channel-change benches (lna_start, lna_change) carry no RF and read only DC levels, so they run at a 20 ps step with the current and the tank level low-passed over 10 ns. bias_start runs the bias block with both LNAs and the mixer as its loads.

The first-cut eye benches are far longer. At 3 ps the from-enable burst bench (8.8 us) is 3.2 M points and the packet bench (13 us) about 4.8 M, which is about 2 and a little over 3 hours on one core, past the 120 minutes that CI may take. They run from their own configuration, `bench/long/subtank.toml`, through `make burst` and `make packet`, with the results in `doc/records/eyes.md`. The locked eye rows now ask for shorter runs (burst from the receive operating point, wakeup from enable at tt), whose benches are not written yet, so burst_eye and wakeup_eye stand in `signoff/pending`. The step is never coarsened to fit.

`make signoff` starts every run at once (`-j 40`), so that the 30-minute benches are not queued behind the many short ones. One whole `.ci/run` on a clean clone of revision 5fc964d, with nothing else running, took 51 minutes (3071 s): 3011 s for the spec check, 34 s for the three planted faults, and the rest for the build and the unit tests. Its longest runs, each sharing the 8 cores with all the others, were:

| Run | Wall time (s) | Time points |
|---|---|---|
| rf_ch2 at ff_hot | 3010 | two transients of about 527,000 |
| rf_ch1 at ff_hot | 3000 | the same |
| rf_ch1 at ss_cold | 2825 | the same |
| rf_ch2 at tt | 2823 | the same |
| rf_ch2 at ss_cold | 2822 | the same |

The wall times are read from the run folders. Only rf_ch1 at tt reports its own resources: its first transient had 527,054 points in 1644 s. The noise estimate took 1678 s, lna_loop 1500 s a corner, lna_change about 900 s and lna_start about 840 s. CPU time was not measured run by run.

## Open items

Everything that is not met or not built is listed in `signoff/pending`, which CI prints. The main ones are the eye benches for the new eye rows, the Python model, the drawn IF chain, the planted layout and model faults, the LNA's gm spread over its 10 % aim, and channel 1 rejection at the crossing of slow transistors with best-case passives. The control sequence still raises READY at 6 us; moving it to 2 us rests on the lna_ready row, which now holds at every corner.
