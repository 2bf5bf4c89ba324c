* lna_start: enable pin to a settled LNA, channel 1, no RF, LO pins at their common mode
* The control block raises BIAS_EN and LNA_EN1 at its second clock edge, 0.1 us after the enable pin at t = 0.
* Without RF only DC levels are read, low-passed over 10 ns, so the step need only follow them: at 100 ps the
* figures agree with a 20 ps run within 0.1 % (design note "The LNA benches need no 20 ps step").

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd1 vdd1 0 {vdd}
vvdd2 vdd2 0 {vdd}

* CONTROL PINS
* Driven through about a buffer's output resistance with 100 ps edges
vbias bias_src 0 pwl(0 0 100n 0 100.1n {vdd})
rbias bias_src bias_en 1k
ven1 en1_src 0 pwl(0 0 100n 0 100.1n {vdd})
ren1 en1_src lna_en1 1k
ren2 lna_en2 0 1k

* LO HELD AT COMMON MODE
vlop lops 0 {vdd/2}
vlon lons 0 {vdd/2}
rlop lops lop 50
rlon lons lon 50

* BLOCKS
* Each LNA has its own supply so that the selected channel's current can be read.
.include fbar.spice
rrf rfin 0 50
xfbar1 tank1 0 fbar1
xfbar2 tank2 0 fbar2
xbias vdd 0 bias_en vbn vg_lna vcasc vrep pre bias
xlna1 vdd1 0 rfin tank1 mixin lna_en1 pre vg_lna vcasc vrep lna
xlna2 vdd2 0 rfin tank2 mixin lna_en2 pre vg_lna vcasc vrep lna
xmix vdd 0 mixin lop lon bias_en ldp ldn ifp ifn mixer

* SUPPLY CURRENT OF CHANNEL 1
* A 10 ns low-pass keeps the resonators' ring-down out of the current that is judged.
bload isense 0 v = -1k*i(vvdd1)
rli isense current_dc 1k
cli current_dc 0 10p

.option method=trap
.control
set num_threads=1
save v(current_dc) v(xlna1.lg) v(xlna2.lg) v(vrep)
tran 1n 6u 0 100p
let current = 1m*v(current_dc)
let gate1 = v(xlna1.lg)
let gate2 = v(xlna2.lg)
meas tran current_final avg current from=5.5u to=6u
meas tran gate1_final avg gate1 from=5.5u to=6u
meas tran gate2_final avg gate2 from=5.5u to=6u
meas tran vrep_final avg v(vrep) from=5.5u to=6u

* READY TIME
* The last moment at which the current is more than 5 % or either load gate more than 10 mV from its final
* level, counted from the enable pin.
let outside = (abs(current - current_final) gt 0.05*current_final) + (abs(gate1 - gate1_final) gt 10m)
let outside = outside + (abs(gate2 - gate2_final) gt 10m)
let ready_us = 1e6*vecmax(time*(outside gt 0))
let current_ua = 1e6*current_final
let idle_drift_mv = 1e3*abs(gate2_final - vrep_final)
echo "ready_us = $&ready_us"
echo "current_ua = $&current_ua"
echo "idle_drift_mv = $&idle_drift_mv"

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
