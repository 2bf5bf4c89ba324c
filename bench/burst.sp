* burst: receiver in its receive state from the operating point, bits 101 at 1 Mbps and -50 dBm on channel 1
* The 3 ps step lowers the tank resonance by (2 pi f h)^2/12, 0.41 MHz at 2.41 GHz, which reads the eye
* low by about 1.3 dB of RF gain against a much finer step. The run ends 10 ns after the last bit centre.

.include chain.inc
.include lo.inc

* CONTROL PINS
* Held at their receive levels as the control block leaves them, through about a buffer's output
* resistance; SERVO_FAST for the first 0.3 us, as after a start-up
vbias bias_src 0 {vdd}
rbias bias_src bias_en 1k
ven1 en1_src 0 {vdd}
ren1 en1_src lna_en1 1k
ven2 en2_src 0 0
ren2 en2_src lna_en2 1k
vrx rx_src 0 {vdd}
rrx rx_src rx_en 1k
vfast fast_src 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0)
rfast fast_src servo_fast 1k

* OOK STIMULUS
* -50 dBm available from 50 ohm is 2 mV of source amplitude; bits of 1 us from 0.7 us with 10 ns
* envelope edges, so their centres fall at 1.2, 2.2 and 3.2 us
venv envelope 0 pwl(0 0 0.7u 0 0.71u 1 1.7u 1 1.71u 0 2.7u 0 2.71u 1)
brf rfsrc 0 v = 2m * v(envelope) * sin(2 * pi * 2.41g * time)

.option method=trap klu
.control
save v(det_out) v(det_ref)
tran 1n 3.21u 0 3p
let det = v(det_out)-v(det_ref)
linearize det
set wr_singlescale
set wr_vecnames
wrdata eye.txt det

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
