# Gain and channel 1 rejection at the extreme corners, attempt 1

Date: 2026-12-20. Design: the first cut of every block, schematic netlists with estimated wire loads. Run: `signoff sim signoff/subtank.toml rf_ch1 rf_ch2 --corner tt,ss_cold,ff_hot`.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| gain_ch1 (dB) | 50.64 | **43.63** | 46.79 | at least 45 |
| gain_ch2 (dB) | 49.77 | **44.61** | **44.08** | at least 45 |
| rejection_ch1 (dB) | 31.97 | **28.44** | 31.60 | at least 30 |
| rejection_ch2 (dB) | 52.31 | 38.99 | 44.31 | at least 30 |
| power (mW) | 0.289 | 0.176 | 0.468 | at most 0.6 at tt |

The first cut was sized for tt and meets every row there. At the corners three effects stack up:

- The LNA current follows the beta multiplier through the VG_LNA diode, and moves from about 64 uA at ss_cold to 161 uA at ff_hot. At ss_cold the LNA gain falls by about 4 dB and the Q cell's enhancement drops from 2.2 to 1.8, which costs channel 1 its rejection.
- The capacitance that the LNA puts on its tank moves by 23 fF between ss_cold and ff_hot, against a budget of 10 fF, so the loaded peak leaves the channel centre by about one half bandwidth.
- The mixer current rises to about 62 uA at ff_hot, its loads drop more than the switches' gate drive allows, and the on switch enters triode (mixer gain 6.4 dB against 10.7 at tt).

Next attempt: hold the LNA and mixer currents over corners (a reference whose current tracks the devices' gm rather than an rppd PTAT current for those two branches), cut the corner-dependent tank capacitance (smaller cascode and idle-switch junctions on TANK), and give the mixer loads a drop that tracks its current. None of this has been simulated yet.
