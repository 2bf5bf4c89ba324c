* packet: bits 101 on channel 1 after READY, a channel change by the control block, bits 101 on channel 2 after READY returns
* The enable pin rises at 0.1 us and READY at 1.91 us; the channel pins change at 5.03 us, between clock edges, and
* READY returns near 6.1 us. The 3 ps step lowers the tank resonances by (2 pi f h)^2/12, which reads the eye low by
* about 1.3 dB of RF gain against a much finer step.

.include chain.inc
.include lo.inc
.include logic.inc

* CHANNEL CHANGE AT 5.03 US
vch0 ch0_src 0 pwl(0 0 5.03u 0 5.0302u {vdd})
rch0 ch0_src ch0 100

* OOK STIMULUS
* -50 dBm available from 50 ohm is 2 mV of source amplitude; 10 ns envelope edges
venv1 envelope1 0 pwl(0 0 2.0u 0 2.01u 1 3.0u 1 3.01u 0 4.0u 0 4.01u 1 5.0u 1 5.01u 0)
venv2 envelope2 0 pwl(0 0 6.2u 0 6.21u 1 7.2u 1 7.21u 0 8.2u 0 8.21u 1)
brf rfsrc 0 v = 2m * (v(envelope1) * sin(2 * pi * 2.41g * time) + v(envelope2) * sin(2 * pi * 2.47g * time))

.option method=trap klu
.control
set num_threads=1
save v(det_out) v(det_ref) v(ready) v(vdd)
tran 1n 8.71u 0 3p
let half = 0.5*vecmax(v(vdd))

* READY must rise before the first bits and return before the second ones. It is printed from the enable
* pin, and its return from the pin change.
meas tran ready_s when v(ready)=$&half rise=1
meas tran ready_again_s when v(ready)=$&half rise=2
let ready_us = 1e6*(ready_s - 0.1u)
let ready_again_us = 1e6*(ready_again_s - 5.03u)
echo "ready_us = $&ready_us"
echo "ready_again_us = $&ready_again_us"
if (ready_s < 2.0u) & (ready_again_s < 6.2u)
  let det = v(det_out)-v(det_ref)
  linearize det
  set wr_singlescale
  set wr_vecnames
  wrdata eye.txt det
else
  echo "error: READY came after the bits"
end

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
