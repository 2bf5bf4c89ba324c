* lna_loop: tank ring-down and self-biased load step, channel 1 selected
.include fbar.spice

* SUPPLY AND ENABLES
VDD vdd 0 {vdd}
VEN enable 0 {vdd}
REN enable en 1k
RBEN enable bias_en 1k

* BLOCKS
XBIAS vdd 0 bias_en vbn vg_lna vcasc vrep pre bias
XLNA vdd 0 rfin tank out en pre vg_lna vcasc vrep lna
XFBAR tank 0 fbar1

* RF SOURCE AT REST
RSRC rfin 0 50

* The KLU solver: about 9 % less time on a transient of the analog top, by the project's kit and tool notes.
.option klu

* MIXER AS THE NEXT STAGE
* LO at the on state of LOP, and the idle channel's coupling capacitor into a tank held at VREP
XMIX vdd 0 out vdd 0 bias_en ldp ldn ifp ifn mixer
CIDLE out 0 50f

* KICK AND STEP
* A charge-neutral doublet starts the ring-down, and a slow 2 uA ramp probes the load loop.
VKICK kick 0 PWL(0 0 100n 0 100.1n 1 100.3n 1 100.4n -1 100.6n -1 100.7n 0)
VKICKON kickon 0 1
BKICK 0 tank I = 1m*v(kick)*v(kickon)
ISTEP 0 tank PWL(0 0 1u 0 1.1u 2u)

.control
set num_threads=1
option method=trap
save v(tank) v(xlna.lg)
tran 1p 2.7u 0 3p
meas tran amp_early pp v(tank) from=0.6u to=0.61u
meas tran amp_late pp v(tank) from=2.6u to=2.61u
let ratio = amp_late/amp_early
echo "decay_ratio = $&ratio"
destroy all
alter vkickon dc=0
tran 1n 40u 0 1n
* The tank DC level is taken at the load gate, which is the tank voltage averaged by R_B C_B.
* The tank itself first jumps by the step over its RF conductance, which is no overshoot of the loop.
meas tran level_start find v(xlna.lg) at=1u
meas tran level_peak max v(xlna.lg) from=1u to=40u
meas tran level_final avg v(xlna.lg) from=38u to=40u
meas tran tank_jump max v(tank) from=1u to=40u
let overshoot = 100*(level_peak - level_final)/(level_final - level_start)
let jump_mv = 1000*(tank_jump - level_final)
echo "load_overshoot_pct = $&overshoot"
echo "tank_jump_mv = $&jump_mv"

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
