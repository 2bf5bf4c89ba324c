* burst: whole receiver from enable, bits 101 at 1 Mbps and -50 dBm on channel 1 after READY
* The 3 ps step lowers the tank resonance by (2 pi f h)^2/12, which reads the eye about 1.4 dB low.

.include chain.inc
.include lo.inc
.include logic.inc
vch0 ch0_src 0 0
rch0 ch0_src ch0 100

* OOK STIMULUS
* -50 dBm available from 50 ohm is 2 mV of source amplitude; 10 ns envelope edges
venv envelope 0 pwl(0 0 6.2u 0 6.21u 1 7.2u 1 7.21u 0 8.2u 0 8.21u 1)
brf rfsrc 0 v = 2m * v(envelope) * sin(2 * pi * 2.41g * time)

.option method=trap
.control
save v(det_out) v(det_ref)
tran 1n 8.8u 0 3p
let det = v(det_out)-v(det_ref)
linearize det
set wr_singlescale
set wr_vecnames
wrdata eye.txt det
.endc
.end
