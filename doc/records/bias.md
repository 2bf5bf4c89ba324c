# Transconductance of the RF devices over corners

Written by `make record-bias` on 2026-12-21. Generated file: rerun the target to renew it.

Command: `signoff sim signoff/subtank.toml lna_ac --corner tt,ss_cold,ff_hot --out build/records/bias`. The figures come from the schematic netlists, at the operating point of lna_ac (channel 1 selected, the mixer at the on state of LOP).

| Device | tt: gm (mS), current | ss_cold | ff_hot |
|---|---|---|---|
| LNA input device (XM1) | 1.921 (+0.0 %), 110.3 uA | 1.703 (-11.4 %), 84.8 uA | 2.188 (+13.9 %), 147.7 uA |
| LNA cascode (XM2) | 1.394 (+0.0 %), 110.3 uA | 1.243 (-10.9 %), 84.8 uA | 1.609 (+15.4 %), 147.7 uA |
| mixer transconductor (xgm) | 0.441 (+0.0 %), 23.2 uA | 0.406 (-8.0 %), 18.8 uA | 0.473 (+7.2 %), 27.3 uA |

The largest gm spread from tt is 15.4 %, against the aim of 10 %: over.
