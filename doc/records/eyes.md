# Eye benches

The eye benches run outside CI, from `bench/long/subtank.toml`, because each takes hours at its 3 ps step. Both start at the enable pin, send bits only after READY, and read DET_OUT minus DET_REF at each bit centre. Figures are from the schematic netlists of circuit revision 039d33c.

## Burst

Command: `signoff sim bench/long/subtank.toml burst --corner tt,ss_cold,ff_hot` (what `make burst` runs), bits 101 at 1 Mbps and -50 dBm on channel 1 from 6.2 us.

| Corner | eye_mv | Lowest one (mV) | Highest zero (mV) | Time points | CPU time |
|---|---|---|---|---|---|
| tt | 56.54 | 79.48 | 22.94 | 3,222,607 | about 2 h 15 min |
| ss_cold | 33.78 | 38.58 | 4.81 | 3,227,599 | about 2 h 0 min |
| ff_hot | 56.66 | 71.32 | 14.65 | 3,222,613 | about 2 h 15 min |

burst_eye (at least 10 mV) is met at every corner on the schematic. The three runs shared the machine with other simulations, so the CPU time per point (2.2 to 2.5 ms) is higher than on an idle core.

## Packet

Command: `signoff sim bench/long/subtank.toml packet --corner tt` (what `make packet` runs): bits 101 on channel 1 from 6.2 us, a channel change at the pins at 9.2 us, bits 101 on channel 2 from 10.4 us, after READY returns.

| Corner | eye_mv | Lowest one (mV) | Highest zero (mV) | Time points | CPU time |
|---|---|---|---|---|---|
| tt | 56.54 | 79.48 | 22.94 | 4,760,682 | about 3 h 15 min |

packet_eye (at least 10 mV at tt) is met on the schematic: the receiver takes bits on channel 1, changes channel under the control block, and takes bits on channel 2. The plot `doc/packet_eye.png` shows DET_OUT minus DET_REF over the run (`make plots PACKET_RUN=build/long_packet/spec/packet/tt`).