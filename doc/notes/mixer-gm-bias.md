# Mixer biased for its transconductance

The mixer now biases its transconductor `xgm` from a constant-gm loop of its own, enabled by the new pin EN.
The first cut mirrored a current from the reference on VG_MIX, which rose by 37 % at ff_hot until the switches left saturation.

## Interface

`.subckt mixer VDD VSS MIXIN LOP LON EN LDP LDN IFP IFN`

| Pin | Change |
|---|---|
| EN | new, from BIAS_EN at the top level; low turns the loop and `xgm` off |
| VG_MIX | removed, the loop is inside the mixer |

## Loop

- The bias diode `xbd` is one 1 um finger of `xgm` (l = 0.13 um) under a replica switch finger `xbs1` with its gate at VDD, so its drain sits at the tail voltage of an on switch.
- `xbk` is four fingers of the same device over the rppd resistor `xrb` (about 23 kOhm), under its own replica switch, so both NMOS of the loop see the same drain voltage.
- `xbd` is closed by a PMOS stage and an NMOS mirror rather than a follower (see the note on the follower closure).
- `xgm` takes the loop's gate voltage through its rhigh resistor as before, so it carries ten times the diode current.
- A 3 MOhm rhigh from EN and the kick device `xmsu` start the loop, and `xmsk` turns the kick off once vgm rises.

The loop draws about 10 uA at tt (2.3 uA in each of the two NMOS branches, 1.7 uA in the closure stage, 3.6 uA into vgm, 0.4 uA in the start-up resistor), and the whole mixer about 35 uA.

## Servo common mode

The servo's injection tail is two unit sinks (10 uA), and a PMOS mirror set by a third unit sink returns 5 uA into each load.
Only the correction current then flows in the loads, and the correction range stays at about 215 mV differential (about 107 mV a side), as in the first cut.

## Results

Operating point with both LO pins high, from the if_block bench and a start-up deck of the mixer alone (supply ramp over 20 us, EN low from 25 to 30 us):

| Corner | gm of xgm (mS) | Current of xgm (uA) | Mixer supply current without the start-up resistor (uA) | Start after EN (us) |
|---|---|---|---|---|
| tt | 0.463 | 24.5 | 34.4 | 0.21 |
| ss_cold | 0.421 (-9.0 %) | 19.7 | 27.0 | 0.45 |
| ff_hot | 0.512 (+10.4 %) | 29.9 | 42.6 | 0.12 |

The loop holds gm to 1/R of its rppd resistor, whose spread with temperature is -9 % and +10 % over these corners.
gm at ff_hot is therefore 0.4 % over the 10 % aim.
The conversion gain does not follow it, because the mixer loads are the same rppd and gm times the load holds.
The loop also starts during the supply ramp, at 8.5 us at tt, 13.4 us at ss_cold and 5.8 us at ff_hot.
Without the kick device `xmsu` it does not start at ss_cold, and starts only 1.6 to 1.8 us after EN at tt and ff_hot, from leakage.
