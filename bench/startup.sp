* startup: enable to a settled detector output, no RF, LO pins at their common mode
* The enable pin rises at 0.1 us and READY 1.8 us later. The run ends at 4 us, over four normal-mode servo
* time constants after READY, and the last 100 ns give the final value. A run that has not settled by then
* has no figure and fails both start-up rows; the own row asks for 1.8 us in any case.

.include chain.inc
.include logic.inc
vrf rfsrc 0 0
vch0 ch0_src 0 0
rch0 ch0_src ch0 100

* LO HELD AT COMMON MODE
vlop lops 0 {vdd/2}
vlon lons 0 {vdd/2}
rlop lops lop 50
rlon lons lon 50

.option method=trap
.control
set num_threads=1
save v(det_out) v(ready) v(vdd) v(xdut.pre) v(servo_fast)
tran 1n 4u 0 1n
let half = 0.5*vecmax(v(vdd))

* READY, counted from the enable pin; a run whose control block never raised it has no such figure
meas tran ready_s when v(ready)=$&half rise=1
let ready_us = 1e6*(ready_s - 0.1u)
echo "ready_us = $&ready_us"

* DETECTOR, PRE AND FAST MODE
* The post-processing fails the run if PRE falls after SERVO_FAST, because the fast servo must absorb the
* step at the end of PRE.
let det = v(det_out)
let pre = v(xdut.pre)
let fast = v(servo_fast)
linearize det pre fast vdd
set wr_singlescale
set wr_vecnames
wrdata startup.txt det pre fast vdd

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
