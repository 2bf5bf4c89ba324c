* wakeup: whole circuit with its control logic from enable, LO from t = 0, bits 101 at 1 Mbps and -50 dBm on channel 2
* The enable pin rises at 0.1 us and READY at 1.91 us. The bits start at 2.0 us, so their centres fall at 2.5,
* 3.5 and 4.5 us, and the run ends 10 ns after the last one.
* The 3 ps step lowers the tank resonance by (2 pi f h)^2/12, 0.45 MHz at 2.47 GHz, which reads the eye
* low by about 1.3 dB of RF gain against a much finer step.

.include chain.inc
.include lo.inc
.include logic.inc

* CHANNEL PINS
* Code 1 selects channel 2
vch0 ch0_src 0 {vdd}
rch0 ch0_src ch0 100

* OOK STIMULUS
* -50 dBm available from 50 ohm is 2 mV of source amplitude; 10 ns envelope edges
venv envelope 0 pwl(0 0 2.0u 0 2.01u 1 3.0u 1 3.01u 0 4.0u 0 4.01u 1)
brf rfsrc 0 v = 2m * v(envelope) * sin(2 * pi * 2.47g * time)

.option method=trap klu
.control
set num_threads=1
save v(det_out) v(det_ref) v(ready) v(vdd)
tran 1n 4.51u 0 3p
let half = 0.5*vecmax(v(vdd))

* READY, counted from the enable pin. The bits must come after it: if it is later than 2.0 us, no eye is
* written, and the eye measure fails for want of its file.
meas tran ready_s when v(ready)=$&half rise=1
let ready_us = 1e6*(ready_s - 0.1u)
echo "ready_us = $&ready_us"
if ready_s < 2.0u
  let det = v(det_out)-v(det_ref)
  linearize det
  set wr_singlescale
  set wr_vecnames
  wrdata eye.txt det
else
  echo "error: READY at $&ready_s s, after the first bit"
end

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
