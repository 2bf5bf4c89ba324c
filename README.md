# Subtank

Subtank is a two-channel 2.4 GHz on-off-keying receiver front end on IHP SG13G2, meant for the wake-up radio of a body-worn sensor chip. One RF pin feeds two common-source LNAs, each loaded by its own off-chip FBAR resonator (2.41 and 2.47 GHz), and the channel is selected by which LNA is biased, so no switch ever sits in series with a resonator. Both tanks are AC-coupled to one single-balanced mixer driven by a 2.44 GHz LO, so either channel lands at a 30 MHz IF. Three resistively loaded IF stages with a DC servo follow, and a square-law source-follower detector with a replica gives DET_OUT and DET_REF. A small synchronous controller sequences the blocks.

The RF blocks are biased for transconductance rather than current. The LNA input device and its cascode take their bias from a constant-gm loop of their own fingers in the bias block, and the mixer transconductor from a loop of its own fingers inside the mixer, each with an rppd resistor that matches the loads. A beta-multiplier reference biases the IF chain and the detector. After BIAS_EN a precharge pulse diode-connects both LNA loads for about 0.5 us, so their 29 pF gate capacitors reach their levels well before READY.

The controller runs on the sensor chip's 20 MHz clock. Counted from the enable pin, BIAS_EN, RX_EN and the selected LNA_EN rise at 0.1 us, the DC servo runs in its fast mode from 0.3 to 1.2 us, and READY rises at 1.8 us (cycle 36). A channel change at the pins drops both LNA_EN for one cycle, and READY returns 22 clock periods after the first edge that sees the new code, 1.1 to 1.15 us after the pins.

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

The rows below come from the `signoff run signoff/subtank.toml` of one `.ci/run` on a clean clone of revision 07a585e, which ended in SIGNOFF OPEN after 67 minutes. Wherever a bench holds the IF chain (the column IF chain), the chain is its extracted layout: Magic's C-only extraction with its parallel fingers merged. Every other block is its schematic with estimated wire loads. The noise figure is an estimate, as the specification allows. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, worst-case passives) and ff_hot (1.32 V, 70 C, best-case passives).

| Row | Limit | tt | ss_cold | ff_hot | IF chain | Status |
|---|---|---|---|---|---|---|
| gain_ch1 (dB) | at least 45 | 48.33 | 45.79 | 50.27 | extracted | met |
| gain_ch2 (dB) | at least 45 | 48.02 | 45.54 | 50.12 | extracted | met |
| rejection_ch1 (dB) | at least 30 | 31.63 | 30.43 | 32.56 | extracted | met |
| rejection_ch2 (dB) | at least 30 | 45.49 | 42.91 | 56.47 | extracted | met |
| noise_figure (dB, estimate) | at most 25, tt | 14.62 | | | extracted | met |
| power (mW) | at most 0.6, tt | 0.298 | | | extracted | met |
| if_offset (mV, 30 samples) | at most 2 | 1.14 worst | | | extracted | met |
| if_offset_open (mV, 30 samples) | stretch | 0.43 to 41.6 | | | extracted | reported |
| servo_corner (kHz) | 200 to 1000 | 524.9 | 355.7 | 735.7 | extracted | met |
| servo_stability (deg) | at least 60 | 77.6 | 79.3 | 77.7 | extracted | met |
| startup (us) | at most 6 | 0.94 | 1.24 | 0.72 | extracted | met |
| startup_mismatch (us, 10 samples) | at most 6 | 1.64 worst | | | extracted | met |
| bias_start (us, every loop) | at most 2 | 0.37 | 0.55 | 0.34 | not held | met |
| tank_stability | at most 0.01 | 0.00023 | 0.00023 | 0.00030 | not held | met |
| load_damping (%) | at most 10 | 1.58 | 1.39 | 1.87 | not held | met |
| burst_eye (mV) | at least 10 | 53.42 | 34.20 | 70.71 | extracted | met |
| wakeup_eye (mV) | at least 10, tt | 53.78 | | | extracted | met |
| model_gain, sensitivity | | | | | | model not built |
| logic_bench, logic_reset | 0 | 0, 0 | | | not held | met |
| flow_setup, flow_hold (ns) | at least 0 | 36.141, 0.093 | | | not held | met |
| flow_routing | 0 | 0 | | | not held | met |
| channel_change_settle (ns, own row) | at most 500 | 28 | 391 | 30 | not held | met |
| lna_ready (us, own row) | at most 1.5 | 0.62 | 0.93 | 0.49 | not held | met |
| startup_ready (us, own row) | at most 1.8 | 0.94 | 1.24 | 0.72 | extracted | met |
| startup_ready_mismatch (us, own row, 10 samples each) | at most 1.8 | 1.64 worst | 1.29 worst | | extracted | met |
| channel_change_ready (us, own row) | at most 1.05 | 0 | 0.31 | 0 | extracted | met |

The drawn chain costs about 2.5 dB of gain against the schematic with its wire estimates (50.85, 48.80 and 52.28 dB for channel 1 in the CI run of revision 3bdfd7d), so channel 2 holds its row at ss_cold by 0.54 dB. Its stage outputs carry 29 to 48 fF of wiring where the schematic assumed 5 to 15 fF (design note on the IF chain's wire load).

The wakeup run raised READY 1.81 us after the enable pin. In the change bench at ss_cold DET_OUT less DET_REF moved by up to 1.80 mV after the pin change and was back within its 1 mV band 0.31 us after it; at tt and ff_hot it stayed inside its band, and no load gate left its 10 mV band at any corner. READY returned 1.13 us after the change. The startup rows read DET_OUT alone, as the locked row states. `doc/burst_eye.png` shows DET_OUT less DET_REF of the burst run at tt in that CI run.

The load_damping figure is read at the load gate, which is the tank's DC level averaged by R_B C_B. The tank node itself first jumps by the step current over its mid-band conductance before the loop acts, by 28 to 53 mV for the bench's 2 uA step, and that jump is printed beside it. Channel 1 rejection holds the row at every corner but stays under 31 dB at ss_cold.

Records for the design review, all from the schematic and outside CI, each written by its make target. They are from revision 5fc964d and were not rerun on this one, which biases MIXIN through 30 kOhm instead of 130 kOhm, gives the servo's fast mode a new path and simulates the drawn IF chain; the LNA and the bias block are unchanged:

| Record | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `doc/records/bias.md` | gm of the LNA input device (mS) | 1.921 | 1.703 (-11.4 %) | 2.188 (+13.9 %) |
| | gm of the LNA cascode (mS) | 1.394 | 1.243 (-10.9 %) | 1.609 (+15.4 %) |
| | gm of the mixer transconductor (mS) | 0.441 | 0.406 (-8.0 %) | 0.473 (+7.2 %) |
| `doc/records/mixer.md` | conversion gain, MIXIN to detector input (dB) | 43.28 | 42.11 | 43.46 |
| | LO residue across the first IF pair (mV) | 3.24 | 2.36 | 4.44 |
| | switch headroom (mV) | 166 | 259 | 66 |
| `doc/records/tank.md` | capacitance on TANK (fF) | | 175.25 | 169.39 |

The LNA's gm misses the 10 % aim of the design review, mostly through the rppd sheet spread itself (listed as gm-spread). The tank capacitance moves by 5.9 fF against its 10 fF budget. `doc/records/crossings.md` holds the shortest bench of each block at the four crossings of the corner ranges, where one case misses (listed as crossing-ss-best-passives). The step-halving record (`doc/records/step.md`) and the packet result in the eye record (`doc/records/eyes.md`) are from the first cut and were not rerun on this revision. The CI record (`doc/records/ci.md`) is from the CI run of 07a585e.

## The drawn IF chain

The IF chain with its servo is the drawn core of the receiver (`doc/ifchain_layout.png`, drawn by `make layout-picture` from the GDS). `layout/ifchain.py` places the kit's PCells one at a time and routes them with plain rectangles: every row sends its sources and drains up and its gates down on Metal2 to Metal3 tracks of its own, and one vertical Metal4 trunk joins each net across the rows. From left to right it holds:

- the three input pairs in one row, each as two 5 um halves a side in common centroid (dummy A B B A dummy, the stages sharing their end dummies);
- the tail and injection sinks in one row, as 4 um unit fingers side by side, with the injection pair and the fast-mode inverter;
- the PMOS row: the common-mode mirror with its diode in the middle, the fast-mode switches and the hold switch, in one well;
- the resistor bank: the stage loads as two segments each, interdigitated A B B A a stage with dummies at both ends, then the servo resistors and the pull-up folded by the PCell;
- the servo capacitor as four 41 um MIM units in a two by two array, each node on two top plates and two bottom plates along the diagonals.

The dummies are poly only and tied to VSS, so the extraction holds no device for them. Every port is labelled on Metal3 at the left edge.

`signoff run signoff/ifchain.toml` checks the GDS with the kit's KLayout deck and matches Magic's extraction against `ip/ifchain.spice`, then simulates Magic's C-only extraction in `bench/ifchain_servo.sp`: the servo loop closed, between the bias cell, the mixer with its LO pins at common mode and the detector, as schematics. The `.ci/run` of revision 07a585e gave:

| Check or figure | Result |
|---|---|
| DRC (kit's KLayout deck) | no error |
| LVS | match |
| Area | 18,160 um2 |
| Extracted wiring capacitance | 714 fF, in 297 capacitors |
| servo_corner on the extraction (kHz, 200 to 1000) | 524.3 at tt, 355.4 at ss_cold, 734.9 at ff_hot |
| Planted fault layout_pair_swap (second stage fed from swapped first-stage outputs) | caught by LVS |

The servo rows hold the LO pins at common mode, where the mixer's tail carries 12.5 uA at tt and each switch half of it. With both LO pins high the tail carries 24.5 uA, and each switch 12.3 uA, its average under a running LO; copies of the same deck rerun that way by hand gave 404.3, 292.9 and 530.6 kHz at tt, ss_cold and ff_hot, still inside the row.

In the receiver's configuration every bench that holds the IF chain simulates the same extraction with its parallel fingers merged into multi-finger devices (`layout/merge_fingers.py`), which the kit's models take as they are. Magic extracts each finger as a transistor of its own, and the merged netlist cuts the cost of a tank bench's time point from about 14 to 24 % over the schematic to within the timing noise (design note on the extraction's cost). The merged netlist gave the same servo corner as Magic's in the same deck (524.9 against 524.3 kHz at tt).

## Set-up and use

Two commands do all the set-up (they install NumPy, pytest and matplotlib if they are missing and build the control block for co-simulation; `make burst` also draws and extracts the IF chain):

```
make burst    # the receiver in its receive state, typical corner: bits 101 at -50 dBm on channel 1; prints eye_mv, draws build/burst/burst_eye.png
make test     # unit tests of the measurement and record modules, and the RTL benches
```

`make burst` takes about half an hour on one core, because the FBAR tanks need a 3 ps step over its 3.21 us; `CORNER=ss_cold` runs another corner. The tools must be on the PATH: ngspice 45 with the IHP SG13G2 models and KLayout PCells under `$PDK_ROOT`, Icarus Verilog, Python 3 with NumPy, the OpenROAD flow scripts in `$FLOW_HOME` for the logic, and `signoff`. `$PYTHON_EXE` must name a Python with KLayout's `klayout` module, which draws the IF chain.

`signoff` is the project's sign-off tool and is needed to run any bench. Only a run that ends in SIGNOFF PASS is signed off. `make signoff` runs `signoff run signoff/ifchain.toml` on the drawn IF chain and then `signoff run signoff/subtank.toml` over every locked row at the three corners, and CI runs exactly that after the unit tests. The IF chain's configuration ends in SIGNOFF PASS; the receiver's ends in SIGNOFF OPEN, because the rows and parts in `signoff/pending` are not met or not built yet.

Other targets:

| Target | What it runs |
|---|---|
| `make sim BENCH=rf_ch1 CORNER=ss_cold` | one bench at one corner |
| `make layout` | draws the IF chain (`build/layout/ifchain.gds`), extracts it and merges its parallel fingers (`build/layout/ifchain_merged.spice`) |
| `make layout-picture` | the layout picture `doc/ifchain_layout.png`, from the GDS |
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
| `layout/` | the IF chain's layout script, the finger merge of its extraction, and the picture script |
| `rtl/` | `subtank_ctrl`, its d_cosim wrapper and build script |
| `bench/` | ngspice benches, the FBAR model, the shared fixtures, `bench/long/` for the long packet record and `bench/crossings/` for the corner crossings |
| `subtank/` | the measurement module, the noise estimate and the record writer |
| `flow/` | the control block through the OpenROAD flow on ihp-sg13g2 |
| `signoff/` | the receiver's configuration with the locked limits, the drawn IF chain's configuration, and the open items |
| `tests/` | unit tests, RTL benches and planted faults |
| `doc/` | design review, design notes and records |

## Benches and CI time

Every bench is a plain ngspice deck, or a short command where a figure needs several analyses. Signals enter through 50 ohm with real edges, the LO sits at VDD/2 for the operating point and switches from t = 0, and the benches with RF through a tank use trapezoidal integration at a 2 ps (gain and rejection) or 3 ps (eyes) maximum step, which is never coarsened to save time. Their stimulus is cut instead:

- burst runs the analog top from its receive operating point (bits from 0.7 us, 3.21 us in all) at every corner, and wakeup the whole circuit with its logic from the enable pin (bits after READY, 4.51 us in all) at tt alone, as the locked rows state. Both end 10 ns after their last bit centre.
- The start-up and channel-change benches with the logic (startup, change) carry no RF and run at a 1 ns step; the LNA start-up and channel-change benches (lna_start, lna_change) read only low-passed DC levels and run at 100 ps, where their figures agree with a 20 ps run within 0.3 %.
- The noise estimate takes the mixer's conversion gain from a transient of the mixer and IF chain alone, which needs no tank and runs at 5 ps.
- The gain, eye and ring-down transients use the KLU solver, which the kit and tool notes put at about 9 % less time on the analog top; its saving was not measured here.

The per-point cost sets the plan: the analog top costs 1.7 ms a time point on an idle core at the tanks' step (an rf_ch1 run at tt of the first cut, `doc/records/cost.md`), and about 2.3 ms when every core is busy (2.7 ms with the logic). Each deck reports its own CPU time at its end (`bench/cpu_time.sh`), and `make record-ci` writes the CI record `doc/records/ci.md` from the run folders of the last `.ci/run`.

`make signoff` starts every run at once (`-j 96`, for 84 runs), so that none waits for a slot. The wakeup run, the longest, raises its own scheduling priority (`bench/raise_priority.sh`, which needs root and otherwise leaves it as it is), so the many short runs beside it do not starve it; this moves when it ends, never what it computes.

One whole `.ci/run` on a clean clone of revision 07a585e, beside a read-only copy of the shared documents, with an empty HOME and nothing else running, took 67 minutes (4001 s): about 20 s for the IF chain's configuration (DRC, LVS, extraction, its row and its layout fault), 3930 s for the receiver's spec check, 25 s for its three planted faults, and the rest for the build, the layout and the unit tests. Its five costliest runs (`doc/records/ci.md`):

| Run | CPU (min) | Time points | Wall (min) |
|---|---|---|---|
| wakeup at tt | 63.5 | 1,651,671 | 65.4 |
| burst at ss_cold | 41.1 | 1,159,227 | 63.8 |
| burst at tt | 40.3 | 1,159,227 | 62.7 |
| burst at ff_hot | 39.4 | 1,159,227 | 61.5 |
| rf_ch1 at tt | 36.0 | 1,054,108 | 58.9 |

The 82 runs that report their CPU time used 485 minutes of it. With every core busy a point of the analog top cost about 2.1 ms (burst), and 2.3 ms with the logic (wakeup). The wakeup run held its raised priority and is the longest, as planned; the CI time is its own time plus the build and the faults. The CI run of revision 3bdfd7d, with the IF chain as a schematic, took 76 minutes and 564 CPU minutes for the same runs. The extracted chain adds a few per cent to a time point (design note on the extraction's cost), and nothing else in the bench set changed its cost, so we know of no cause for the difference in the project; timings on this machine moved by about 10 % from round to round in that note.

## Open items

Everything that is not met or not built is listed in `signoff/pending`, which CI prints: the Python model with its rows and planted fault, the LNA's gm spread over the 10 % aim of the design review, and channel 1 rejection at the crossing of slow transistors with best-case passives. The long packet's recorded result is from the first cut, and its deck of this revision has not been run (`doc/records/eyes.md`).
