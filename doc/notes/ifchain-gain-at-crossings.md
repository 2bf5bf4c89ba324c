# IF chain gain at the crossings of the operating range

## What failed

The gain rows held at the three corners but missed inside the specification's ranges. On the merged extraction of revision 3572b3a, rf_ch1 and rf_ch2 gave 43.16 and 42.86 dB at ss, 1.08 V, 70 C with worst-case passives, and 45.02 and 44.58 dB at ff, 1.32 V, 70 C with worst-case passives (design review, case R4.3), against a row of 45 dB and a design aim of 46.5 dB. That merge also read the chain about 0.4 dB high (case R4.1).

## Cause

Each IF stage is an NMOS pair with rppd loads, biased from the beta multiplier, so gm times the load holds over process and temperature in weak inversion. What does not hold is the drain conductance of the 0.3 um pairs. The kit's low-voltage NMOS has an Early voltage of only 0.5 to 0.9 V at these currents and lengths, so the pair's output resistance (about 75 kOhm a side at ss, 1.08 V, 70 C) sits in parallel with a 33 kOhm load and takes about 3 dB from each stage. The stage gain is then about (gm/Id)/(1/(I R) + 1/V_A). The load drop I R grows with temperature (the bias current is PTAT), and the 1.08 V supply leaves the pairs less drain voltage, so the chain loses about 2.4 dB between ss_cold and ss, 1.08 V, 70 C.

A longer pair does not help. Single-device sweeps at ss, 70 C and 3.4 uA (operating points run by hand) gave:

| Finger (W/L, um) | gm/Id (1/V) | gm/gds | Gate capacitance (fF) |
|---|---|---|---|
| 5 / 0.3 | 22.2 | 16.7 | 3.1 |
| 5 / 0.5 | 20.5 | 19.4 | 7.1 |
| 5 / 1 | 17.5 | 23.9 | 20.3 |
| 20 / 1 | 23.7 | 27.5 | 46.9 |

The small gain in V_A costs as much in gm/Id or in gate capacitance, and the chain's 30 MHz gain fell with every longer pair we tried.

## Fix

The loads take the larger drop wherever the next stage leaves room for it. A stage's pair has a drain-source voltage of its own VGS plus the drop of the stage before, less its own drop, so each stage can drop about 0.2 V more than the one that feeds it.

- Stage 1 keeps 33 kOhm (l=127u). Its gate sits only the mixer loads' 0.16 V below VDD, and 42 kOhm already leaves its pair at 0.09 V at ff_hot, in triode.
- Stage 2 goes from 33 to 49 kOhm (l=190u). At 57 kOhm the chain gain at ff_hot already falls by 0.8 dB, as its pair runs out of drain voltage.
- Stage 3 goes from 25 to 35 kOhm (l=135u), which puts the detector input 0.25 V below VDD at tt.
- With the chain's gain up by about 3.6 dB, the servo's normal-mode corner rose to 985 kHz at ff_hot. The servo resistors go from 1.0 to 1.33 MOhm (l=98u), which puts the corner back near 0.6 MHz at tt.

The chain current is unchanged (three 15.8 uA tails, the 10 uA servo tail and the 5.4 uA return at tt).

## Results

The chain's 30 MHz gain, from a hand-run copy of the offset bench's AC part (schematic of this revision against the merged extraction of revision 3572b3a):

| Corner | Previous extraction (dB) | This schematic (dB) | This extraction (dB) |
|---|---|---|---|
| tt | 31.41 | 36.53 | 36.55 |
| ss, 1.08 V, 70 C, worst-case passives | 28.74 | 33.99 | 33.93 |
| ff_hot | 31.28 | 35.80 | 35.84 |

The gain and rejection benches on the extracted chain (`make record-crossings`, and the CI run of revision b41c7ab for the corners):

| Where | gain_ch1 (dB) | gain_ch2 (dB) |
|---|---|---|
| tt | 54.12 | 53.72 |
| ss_cold | 52.16 | 51.81 |
| ff_hot | 55.50 | 55.33 |
| ss, 1.08 V, 70 C, worst-case passives | 49.01 | 48.63 |
| ff, 1.08 V, 70 C, best-case passives | 52.60 | 52.48 |
| ss, 1.08 V, 0 C, best-case passives | 51.87 | 51.94 |
| ff, 1.32 V, 0 C, worst-case passives | 52.69 | 52.36 |
| ff, 1.32 V, 70 C, worst-case passives | 49.96 | 49.59 |

Every crossing now holds the 46.5 dB aim. The worst, ss at 1.08 V and 70 C, is kept as a row of each channel (gain_ch1_hot and gain_ch2_hot), on a deck that runs the selected tone alone.
