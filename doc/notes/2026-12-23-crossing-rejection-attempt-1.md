# Channel 1 rejection over the operating range, attempt 1

Date: 2026-12-23. Design: the working tree on revision b99e49c with this revision's LNA bias loop, the idle drain clamp XSX and the load precharge. Runs: the rejection map (`make record-map`, `doc/records/map.md`, lna_ac at the 36 combinations of process, supply, temperature and passives, schematic), `signoff sim signoff/subtank.toml lna_ac --corner tt,ss_cold,ff_hot` and rf_ch1 at tt and ss_cold (schematic with the extracted IF chain, 2 ps step).

## What was changed

The tank trim XVC was an NMOS gate capacitance held near its threshold by the tank's DC level. It lost capacitance at ss, cold and low supply and gained it at ff, hot and high supply, which cancels the MIM's passive corner only where the two corners move together, as in ss_cold and ff_hot. At ss with best-case passives and at ff, 1.32 V with worst-case passives they add. With the idle drain clamp in place the map still had 8 points under 31.5 dB, the worst 30.01 dB at ss, 1.08 V, 0 C with best-case passives and 30.61 dB at ff, 1.32 V, 0 C with worst-case passives, and the tank's centre moved over 2409.4 to 2410.8 MHz.

XVC is taken out, and the resonators' motional inductance is set again so that the loaded peaks sit at 2.41 and 2.47 GHz at tt (bench/fbar.spice, tank1_offset_khz and tank2_offset_khz 0 at tt). The tank's centre now depends on the passive corner alone: about -0.46 MHz with worst-case and +0.49 MHz with best-case passives, at every process, supply and temperature.

## Result

rf_ch1 ran at the five crossings of `bench/crossings/subtank.toml` with the command of `make record-crossings` (`signoff sim bench/crossings/subtank.toml rf_ch1 rf_ch2 --corner ss_hot_low,ff_hot_low,ss_best_passives,ff_worst_passives_cold,ff_worst_passives --out build/crossings/rf -j 10`, schematic with the extracted IF chain, 2 ps step). These runs held the mixer of the first gm attempt, whose nominal gm equals the present mixer's within 0.5 % (design note on the mixer gm over mismatch, attempt 1). The channel 2 runs and the block benches of that record were stopped before they ended to leave the machine to CI, so `doc/records/crossings.md` was not written again and still holds the previous revision's figures.

| Where | Channel 1 rejection, lna_ac (dB) | rf_ch1 rejection (dB) | rf_ch1 gain (dB) | Aim |
|---|---|---|---|---|
| ss, 1.08 V, 70 C, worst-case passives (the map's worst point) | 32.15 | 31.94 | 46.79 | 31.5 and 46.5 |
| ff, 1.08 V, 70 C, best-case passives | 32.74 | 34.64 | 53.19 | |
| ss, 1.08 V, 0 C, best-case passives | 33.62 | 35.43 | 55.94 | |
| ff, 1.32 V, 0 C, worst-case passives | 33.22 | 33.52 | 53.89 | |
| ff, 1.32 V, 70 C, worst-case passives | 33.48 | 33.45 | 51.04 | |
| ss_cold | 32.30 | 32.36 | 49.57 | |
| tt | 34.45 | 35.12 | 54.60 | |

The ss_cold and tt figures of rf_ch1 come from runs made before the last changes to the load replica, the cascode gate charge and the mixer's loop, which move lna_ac by under 0.11 dB; the rows of the CI run give this revision's. The three crossings that missed before (29.18, 29.13 and 29.81 dB by rf_ch1) now hold 33.45 to 35.43 dB, and the aim of 31.5 dB holds at every crossing on the first attempt. All 36 map points hold at least 32.16 dB by lna_ac. Over ten mismatch samples the lowest is 31.74 dB at ss_cold (row rejection_ch1_mismatch).

A tank centred 0.15 MHz higher gave ss_cold 0.9 dB more gain but ff_hot only 31.34 dB of rejection, so the centre stays at the channel. A PMOS inversion capacitor in place of the Q cell's MIM XCX cut the tank's loaded Q to 1300 and moved the centre 0.6 MHz between ss and ff, and was dropped.

## The disagreement between lna_ac and the transient

At ss_cold rf_ch1 and lna_ac now agree within 0.06 dB, and at tt the transient reads 0.67 dB more. The LO state of the .ac is not the cause: lna_ac with both LO pins at VDD, at VDD/2, and with LOP high and LON low agrees within 0.09 dB at tt, ss_cold, ff_hot and two map points (scratch copies of lna_ac). The trapezoidal rule's shift of each tone by about 0.18 MHz at the 2 ps step (design note on the step halving) would read the transient lower at tt, where the tank sits on the channel, not higher, so it does not explain the sign either. Over the crossings the transient reads 1.8 to 1.9 dB more than lna_ac where the tank sits above the channel (best-case passives, +0.3 to +0.4 MHz) and within 0.3 dB where it sits below (worst-case passives), which has the sign of that shift but more than its size. The cause of the difference is not found. The rows and the 31.5 dB aim are therefore judged on rf_ch1, and lna_ac serves to find the worst points, at which rf_ch1 is run.

## Cost

The wcs corners give up gain: rf_ch1 reads 49.57 dB at ss_cold (52.16 dB before) and 46.79 dB at ss, 1.08 V, 70 C (49.01 dB before), just over the 46.5 dB aim, against the 45 dB row.
