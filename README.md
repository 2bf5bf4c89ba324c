# Subtank

Subtank is a two-channel 2.4 GHz on-off-keying receiver front end on IHP SG13G2, meant for the wake-up radio of a body-worn sensor chip. One RF pin feeds two common-source LNAs, each loaded by its own off-chip FBAR resonator (2.41 and 2.47 GHz), and the channel is selected by which LNA is biased, so no switch ever sits in series with a resonator. Both tanks are AC-coupled to one single-balanced mixer driven by a 2.44 GHz LO, so either channel lands at a 30 MHz IF. Three resistively loaded IF stages with a DC servo follow, and a square-law source-follower detector with a replica gives DET_OUT and DET_REF. A beta-multiplier reference biases every block, and a small synchronous controller sequences them.

```
            TANK1 (FBAR 2.41 GHz)                        LOP LON
                |                                           |  |
RFIN --+--> [lna ch1] --50f--+                              v  v
       |                     +--> MIXIN --> [mixer] --> IFP/IFN --> [ifchain + servo] --> [detector] --> DET_OUT, DET_REF
       +--> [lna ch2] --50f--+                 ^                          |
                |                              +------ servo injection ---+
            TANK2 (FBAR 2.47 GHz)

clk rst_n enable channel[1:0] --> [subtank_ctrl] --> BIAS_EN LNA_EN1 LNA_EN2 RX_EN SERVO_FAST (each through sg13g2_buf_1), READY
[bias] beta multiplier (rppd) with start-up --> VBN, VG_LNA, VG_MIX, VREP
```

## Results

All figures below come from the schematic netlists of the first cut (estimated wire loads, no layout) at revision 039d33c, through `signoff sim` on the configuration `signoff/subtank.toml`, except the eye figures, which come from `bench/long/subtank.toml`. The noise figure is an estimate, as the specification allows. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, worst-case passives) and ff_hot (1.32 V, 70 C, best-case passives).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gain_ch1 (dB) | at least 45 | 50.64 | 43.63 | 46.79 | missed at ss_cold |
| gain_ch2 (dB) | at least 45 | 49.77 | 44.61 | 44.08 | missed at ss_cold and ff_hot |
| rejection_ch1 (dB) | at least 30 | 31.97 | 28.44 | 31.60 | missed at ss_cold |
| rejection_ch2 (dB) | at least 30 | 52.31 | 38.99 | 44.31 | met |
| noise_figure (dB, estimate) | at most 25, tt | 14.98 | | | met |
| power (mW) | at most 0.6, tt | 0.289 | 0.176 | 0.468 | met |
| if_offset (mV, 30 samples) | at most 2 | 0.89 worst | | | met on the schematic |
| if_offset_open (mV, 30 samples) | stretch | 0.52 to 45.5 | | | reported |
| servo_corner (kHz) | 200 to 1000 | 508.5 | 343.0 | 720.0 | met |
| servo_stability (deg) | at least 60 | 78.7 | 81.2 | 77.0 | met |
| startup (us) | at most 6 | 1.20 | 1.76 | 0.84 | met |
| startup_mismatch (us, 10 samples) | at most 6 | 2.33 worst | | | met |
| bias_start (us) | at most 2 | 0.21 | 0.34 | 0.15 | met |
| tank_stability | at most 0.01 | 0.0007 | 0.0003 | 0.0020 | met |
| load_damping (%) | at most 10 | 2.49 | 3.11 | 2.12 | met |
| burst_eye (mV) | at least 10 | 56.54 | 33.78 | 56.66 | met, outside CI |
| packet_eye (mV) | at least 10, tt | 56.54 | | | met, outside CI |
| model_gain, sensitivity | | | | | model not built |
| logic_bench, logic_reset | 0 | 0, 0 | | | met |
| flow_setup, flow_hold (ns) | at least 0 | 36.141, 0.094 | | | met |
| flow_routing | 0 | 0 | | | met |
| channel_change_settle (ns, own row) | at most 500 | 32 | 213 | 136 | met |

The load_damping figure is read at the load gate, which is the tank's DC level averaged by R_B C_B. The tank node itself first jumps by the step current over its mid-band conductance before the loop acts, by 27 to 59 mV for the bench's 2 uA step, and that jump is printed beside it.

## Set-up and use

Two commands do all the set-up (they install pytest if it is missing and build the control block for co-simulation):

```
make packet   # the whole receiver with its logic, typical corner: channel 1, a channel change, channel 2; prints eye_mv
make test     # unit tests of the measurement module and the RTL benches
```

`make packet` takes a little over 3 hours on one core, because the FBAR tanks need a 3 ps step over 13 us. The tools must be on the PATH: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog, Python 3 with NumPy, the OpenROAD flow scripts in `$FLOW_HOME` for the logic, and `signoff`.

`signoff` is the project's sign-off tool and is needed to run any bench. Only a run that ends in SIGNOFF PASS is signed off. `make signoff` runs `signoff run signoff/subtank.toml` over every locked row at the three corners, and CI runs exactly that after the unit tests. It now ends in SIGNOFF OPEN, because the rows and parts in `signoff/pending` are not met or not built yet.

Other targets:

| Target | What it runs |
|---|---|
| `make sim BENCH=rf_ch1 CORNER=ss_cold` | one bench at one corner |
| `make burst` | the burst bench at the three corners (about 2 hours each, in parallel) |
| `make logic` | the RTL benches in Icarus |
| `make record-step`, `make record-tank` | the design-review records in `doc/records/` (the step record also writes the cost per point) |
| `make plots` | the datasheet plot of the last packet run, `doc/packet_eye.png` |

## Layout of the project

| Path | Contents |
|---|---|
| `ip/` | one SPICE file a block (`bias`, `lna`, `mixer`, `ifchain`, `detector`) and the top level `subtank` |
| `rtl/` | `subtank_ctrl`, its d_cosim wrapper and build script |
| `bench/` | ngspice benches, the FBAR model, the shared fixtures, and `bench/long/` for the eye benches |
| `subtank/` | the measurement module, the noise estimate and the record writer |
| `flow/` | the control block through the OpenROAD flow on ihp-sg13g2 |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | unit tests, RTL benches and planted faults |
| `doc/` | design review, design notes and records |

## Benches and CI time

Every bench is a plain ngspice deck, or a short command where a figure needs several analyses. Signals enter through 50 ohm with real edges, the LO sits at VDD/2 for the operating point and switches from t = 0, and the tank benches use trapezoidal integration at a 2 ps (gain and rejection) or 3 ps (eyes) maximum step.

The per-point cost sets the bench plan. ngspice spends about 10 us on each evaluation of a PSP transistor here, and at the step the tanks need the receiver costs 1.7 ms a time point on an idle core without its logic (an rf_ch1 run at tt, 527,054 points in 898 s) and 2.6 ms with the machine loaded (`doc/records/cost.md`). With the logic, its d_cosim bridges and five kit buffers it cost 2.2 to 2.5 ms a point in the burst runs, which shared the machine (`doc/records/eyes.md`). The gain and rejection benches (two 1 us transients at 2 ps) therefore take about 30 minutes each, and CI runs all six of them in parallel.

The eye benches are far longer. At 3 ps the burst bench (8.8 us) is 3.2 M points and the packet bench (13 us) about 4.8 M, which is about 2 and a little over 3 hours on one core, past the 120 minutes that CI may take. They run from their own configuration, `bench/long/subtank.toml`, through `make burst` and `make packet`, and their rows stay in `signoff/pending` with the results in `doc/records/eyes.md`. The step is never coarsened to fit.

`make signoff` starts every run at once (`-j 40`), so that the 30-minute benches are not queued behind the many short ones. One whole `.ci/run` on a clean clone of revision d71adcf took 72 minutes, with the eye benches and the step-halving record running on the same machine at a higher priority. On an idle machine the signoff run is bounded by the gain benches and the noise estimate, about 35 to 40 minutes.

## Open items

Everything that is not met or not built is listed in `signoff/pending`, which CI prints. The main ones are the eye benches, which run outside CI for their length, the Python model, the drawn IF chain, and the planted layout and model faults.
