# Gain at the crossings of the operating range, attempt 1

Date: 2026-12-22. Design: the working tree on revision 9e4a642, with the IF chain's loads of 33, 49 and 35 kOhm, its new drawing and the merge as m copies. Runs: `make record-crossings` (rf_ch1 and rf_ch2 on the extracted IF chain at the five crossings) and `signoff sim signoff/subtank.toml rf_ch1 --corner tt,ss_cold,ff_hot`.

| Where | gain_ch1 (dB) | gain_ch2 (dB) | Aim |
|---|---|---|---|
| ss, 1.08 V, 70 C, worst-case passives | 49.01 | 48.63 | at least 46.5 |
| ff, 1.08 V, 70 C, best-case passives | 52.60 | 52.48 | at least 46.5 |
| ss, 1.08 V, 0 C, best-case passives | 51.87 | 51.94 | at least 46.5 |
| ff, 1.32 V, 0 C, worst-case passives | 52.69 | 52.36 | at least 46.5 |
| ff, 1.32 V, 70 C, worst-case passives | 49.96 | 49.59 | at least 46.5 |
| ss_cold | 52.16 | | at least 46.5 |

The aim is met at every crossing on the first attempt. The changes are in the design notes on the IF chain's gain at the crossings, on its wire load and on the extraction's cost. Channel 1 rejection still misses 30 dB at three crossings (29.13 to 29.81 dB), which stand in `signoff/pending`.
