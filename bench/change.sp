* change: channel 1 to channel 2 at the pins, whole circuit with its control logic, no RF, LO pins at common mode
* The receiver starts from enable at 0.1 us on channel 1 and is READY at 1.91 us; the channel pins change at
* 2.23 us, between clock edges. Without RF only the detector and the load gates are read, so a 1 ns step is
* enough; the resonators then ring at no accurate frequency, which no figure reads.

.include chain.inc
.include logic.inc
vrf rfsrc 0 0

* CHANNEL PINS
* Code 0 (channel 1) until 2.23 us, then code 1 (channel 2)
vch0 ch0_src 0 pwl(0 0 2.23u 0 2.2302u {vdd})
rch0 ch0_src ch0 100

* LO HELD AT COMMON MODE
vlop lops 0 {vdd/2}
vlon lons 0 {vdd/2}
rlop lops lop 50
rlon lons lon 50

.option method=trap
.control
set num_threads=1
save v(det_out) v(det_ref) v(xdut.xlna1.lg) v(xdut.xlna2.lg) v(ready) v(vdd)
tran 1n 4.5u 0 1n
let half = 0.5*vecmax(v(vdd))
let det = v(det_out)-v(det_ref)
let gate1 = v(xdut.xlna1.lg)
let gate2 = v(xdut.xlna2.lg)
meas tran det_final avg det from=4.4u to=4.5u
meas tran gate1_final avg gate1 from=4.4u to=4.5u
meas tran gate2_final avg gate2 from=4.4u to=4.5u
meas tran ready_back when v(ready)=$&half rise=1 td=2.23u

* SETTLING TIME
* The last moment after the pin change at which DET_OUT less DET_REF is more than 1 mV, or either load gate
* more than 10 mV, from its final level, counted from the change; zero if none moves that far. The final
* levels are the last 100 ns.
let outside = (abs(det - det_final) gt 1m) + (abs(gate1 - gate1_final) gt 10m)
let outside = outside + (abs(gate2 - gate2_final) gt 10m)
let settle_us = abs(1e6*vecmax((time - 2.23u)*(outside gt 0)*(time gt 2.23u)))
let det_swing_mv = 1e3*vecmax(abs(det - det_final)*(time gt 2.23u))
let gate1_swing_mv = 1e3*vecmax(abs(gate1 - gate1_final)*(time gt 2.23u))
let gate2_swing_mv = 1e3*vecmax(abs(gate2 - gate2_final)*(time gt 2.23u))
let ready_us = 1e6*(ready_back - 2.23u)
let det_mv = 1e3*det_final
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "det_mv = $&det_mv"
echo "det_swing_mv = $&det_swing_mv"
echo "gate1_swing_mv = $&gate1_swing_mv"
echo "gate2_swing_mv = $&gate2_swing_mv"

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
