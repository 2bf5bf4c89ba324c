# Wire load of the drawn IF chain

## What was found

With the drawn IF chain the receiver's gain fell by about 2.5 dB at every corner: gain_ch1 gave 48.33, 45.79 and 50.27 dB at tt, ss_cold and ff_hot in the CI run of revision 07a585e, against 50.85, 48.80 and 52.28 dB with the schematic in the CI run of revision 3bdfd7d. Channel 2 holds its row at ss_cold by 0.54 dB.

## Cause

The schematic's wire estimates were 5 fF on each inner stage output and 15 fF on OUTP and OUTN. Magic's extraction puts 29 and 31 fF on o1p and o1n, 48 fF on o2p and o2n (which also reach the fast-mode switches in the PMOS row) and 32 fF on OUTP and OUTN. Each output drives about 33 kOhm, so the extra capacitance pulls every stage's pole down towards the 30 MHz IF. In the IF chain's own bench at tt, copies of the deck rerun by hand gave a 30 MHz gain of 31.01 dB on the extraction, 33.96 dB on the same netlist without its capacitors, and 33.61 dB on the schematic of revision 3bdfd7d with its estimates.

## Where the wire was

Each stage output ran on its own Metal3 track from the input-pair row to the trunk zone, down a Metal4 trunk to the resistor bank's channel and along it to its load segments, and a second track carried it to the next stage's gates. The load resistors stood 41 to 53 um to the right of their pairs, and every trunk crossed the tracks of the other nets in the trunk zone. With the present lengths (loads of 127, 190 and 135 um, servo resistors of 98 um) that drawing's extraction puts 28.5 and 30.6 fF on o1p and o1n, 47.5 and 48.1 fF on o2p and o2n and 32.6 and 32.4 fF on OUTP and OUTN, of which 13.1, 22.1 and 15.4 fF lie between the two halves and so count twice for the differential signal.

The track and trunk lists also ran p, n, p, n. This coupled o1n to o2p by 7.3 fF, o2n to OUTP by 7.2 fF and INJN to o2p by 4.2 fF, each against under 0.6 fF on the other half of the pair, which is one-sided Miller capacitance across the stages and a path from the second stage back into the mixer loads.

## Change

The chain is redrawn by the same script, with all resistor lengths kept in one place at its top.

- Each stage is drawn as its tail sink and its input pair (dummy A B B A dummy), with its two loads standing right above the pair as two segments a side in the order A B B A. The outer segments belong to the A drains and the inner ones to the B drains, so each output reaches its load on one Metal2 stub. The dummy gates and the dummy strips beside the segments stay poly only and tied to VSS.
- A stage's outputs reach the next stage's gates on one Metal4 trunk each between the two stages, and the second stage's trunks go on down to the fast-mode switches, which now sit right under them.
- Every pair of output tracks, on the drain side and on the gate side, lies between two supply tracks, at a pitch of 0.8 um instead of 0.6 um. No track or trunk of one stage runs beside one of another stage.
- The servo resistors, the pull-up and the fast-mode resistors stand beside the third stage's loads. The positive servo resistor is mirrored, so both output tracks end between the two servo resistors and both cross the SP stub. A second VSS track parts SN from fastb below them.
- The PMOS row and an NMOS row with the injection pair lie below the stage row. The mixer-load drains are the outer strips of the mirror, the sink of the common-mode return is centred between the injection halves, and the injection sink's two fingers are drawn outside them, so pr and VBN meet INJP and INJN alike. The mixer-load nets and the second stage's outputs use the same two tracks of the PMOS channel 30 um apart, and no capacitance between them is extracted.

## Wire load now

Magic's extraction of the new drawing (`signoff extract signoff/ifchain.toml ifchain`), tabulated by `python3 layout/wire_table.py build/extracted/ifchain.spice`. Capacitances to VDD and VSS are counted in the total only, and the t-nets, pr, VBN and the fast-mode nets are counted as signal nets.

| Net | Total (fF) | To its partner (fF) | Largest to another signal net (fF) |
|---|---|---|---|
| INP | 5.60 | 1.50 | 0.14 (t1) |
| INN | 5.19 | 1.50 | 0.15 (t1) |
| o1p | 10.71 | 2.86 | 1.50 (t1) |
| o1n | 10.64 | 2.86 | 1.26 (t1) |
| o2p | 12.36 | 3.45 | 1.50 (t2) |
| o2n | 12.13 | 3.45 | 1.26 (t2) |
| OUTP | 5.93 | 1.28 | 1.49 (t3) |
| OUTN | 6.69 | 1.28 | 1.26 (t3) |
| INJP | 2.67 | 0.01 | 0.65 (pr) |
| INJN | 2.56 | 0.01 | 0.74 (pr) |
| SP | 146.56 | 82.98 | 0.92 (xfn) |
| SN | 143.43 | 82.98 | 0.52 (xfn) |

The extraction holds 603.0 fF of wiring capacitance in all (the `ifchain.wiring_fF` figure), against 761.6 fF for the previous drawing with the present lengths. Of the 603.0 fF, 225.4 fF sits on floating resistor-body nodes, which Magic names from their place (`net_57_5_9_78` for a servo resistor, `net_26_53_9_8` for a load segment) and which join no device terminal, so they load no signal. A further 4.4 fF sits on the six joints between load segments (`net_26_53_104_8` and the like). The servo nodes carry the 10 pF capacitor, so their couplings do not matter.

## Gain at 30 MHz

We measured the chain's 30 MHz gain with a hand-run copy of the offset bench's AC part, at tt (1.2 V, 27 C), at ss models with 1.08 V, 70 C and worst-case resistors and capacitors (ss_hot_low), and at ff_hot (1.32 V, 70 C). The figures are for the IF chain netlists named below, on the working tree based on revision 9e4a642.

| IF chain netlist | tt (dB) | ss_hot_low (dB) | ff_hot (dB) |
|---|---|---|---|
| schematic | 36.53 | 33.99 | 35.80 |
| schematic with each load split into two series halves, as drawn | 36.65 | 34.12 | 35.90 |
| extraction of the new drawing | 36.55 | 33.93 | 35.84 |
| extraction of the previous drawing, with the present lengths | 33.33 | 30.53 | 33.28 |

The new extraction is within 0.06 dB of the schematic at every corner, where the previous drawing lost 2.5 to 3.5 dB. The split schematic is a copy made for this comparison only. It gains about 0.1 dB on the schematic, which we put down to the resistor model's body capacitance, part of which then sits on the joint between the halves and not on the output. Against that copy the wire of the new drawing costs 0.06 to 0.18 dB.

## Status

`signoff run signoff/ifchain.toml` ends in SIGNOFF PASS on the new drawing. DRC and LVS are clean, the servo corner is 417 to 792 kHz over tt, ss_cold and ff_hot, and the planted layout_pair_swap fault is caught by LVS. The receiver's own sign-off has not been rerun on this drawing, so its gain rows are not yet measured with it.
