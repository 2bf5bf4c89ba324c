* packet: bits 101 on channel 1, a channel change by the control block, a 1 us guard, bits 101 on channel 2
* The 3 ps step lowers the tank resonances by (2 pi f h)^2/12, which reads the eye about 1.4 dB low.

.include chain.inc
.include lo.inc
.include logic.inc

* CHANNEL CHANGE AT 9.2 US
vch0 ch0_src 0 pwl(0 0 9.2u 0 9.2002u {vdd})
rch0 ch0_src ch0 100

* OOK STIMULUS
* -50 dBm available from 50 ohm is 2 mV of source amplitude; channel 2 bits start after READY returns
venv1 envelope1 0 pwl(0 0 6.2u 0 6.21u 1 7.2u 1 7.21u 0 8.2u 0 8.21u 1 9.2u 1 9.21u 0)
venv2 envelope2 0 pwl(0 0 10.4u 0 10.41u 1 11.4u 1 11.41u 0 12.4u 0 12.41u 1)
brf rfsrc 0 v = 2m * (v(envelope1) * sin(2 * pi * 2.41g * time) + v(envelope2) * sin(2 * pi * 2.47g * time))

.option method=trap
.control
save v(det_out) v(det_ref)
tran 1n 13u 0 3p
let det = v(det_out)-v(det_ref)
linearize det
set wr_singlescale
set wr_vecnames
wrdata eye.txt det
.endc
.end
