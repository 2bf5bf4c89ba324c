# Gain and channel 1 rejection at the extreme corners, attempt 2

Date: 2026-12-21. Design: revision 1826225, schematic netlists with estimated wire loads. Run: `signoff run signoff/subtank.toml` (`make signoff`).

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| gain_ch1 (dB) | 50.90 | 48.83 | 52.39 | at least 45 |
| gain_ch2 (dB) | 50.60 | 48.56 | 52.25 | at least 45 |
| rejection_ch1 (dB) | 31.17 | 30.53 | 32.07 | at least 30 |
| rejection_ch2 (dB) | 45.42 | 43.00 | 51.06 | at least 30 |
| power (mW) | 0.298 | | | at most 0.6 at tt |

Every row of attempt 1 is now met at the three corners. What changed:

- The LNA input device and its cascode are biased by a constant-gm loop of their own fingers with rppd. The LNA current moves from 85 to 148 uA (110 uA at tt), and gm by -11 % and +14 %.
- The mixer transconductor has a constant-gm loop of its own, the servo injection's common mode no longer flows in the mixer loads, and the mixer-plus-IF conversion gain holds within 1.2 dB of tt.
- The capacitance on the tank moves by 5.9 fF between ss_cold and ff_hot instead of 23 fF, through shared drains and a trim gate capacitor, and the resonators were retuned once at tt.

Channel 1 rejection at ss_cold holds the row with only 0.5 dB to spare. The lna_ac bench reads 31.1 dB there; the 2 ps transient reads about 0.5 dB lower, because trapezoidal integration lowers the resonance by about 0.18 MHz.
