* lna_loop: tank ring-down and self-biased load step, channel 1 selected
.include fbar.spice

* SUPPLY AND ENABLES
VDD vdd 0 {vdd}
VEN enable 0 {vdd}
REN enable en 1k
RBEN enable bias_en 1k

* BLOCKS
XBIAS vdd 0 bias_en vbn vg_lna vg_mix vrep bias
XLNA vdd 0 rfin tank out en vg_lna vrep vbn lna
XFBAR tank 0 fbar1

* RF SOURCE AT REST
RSRC rfin 0 50

* MIXER INPUT ESTIMATE
* Gate of the mixer transconductor, its bias resistor, and the idle channel's coupling
* capacitor into a tank held at VREP.
CMIX out 0 20f
RMIX out vg_mix 100k
CIDLE out 0 50f

* KICK AND STEP
* A charge-neutral doublet starts the ring-down, and a slow 2 uA ramp probes the load loop.
IKICK 0 tank PWL(0 0 100n 0 100.1n 1m 100.3n 1m 100.4n -1m 100.6n -1m 100.7n 0)
ISTEP 0 tank PWL(0 0 1u 0 1.1u 2u)

.control
set num_threads=1
option method=trap
save v(tank)
tran 1p 2.7u 0 3p
meas tran amp_early pp v(tank) from=0.6u to=0.61u
meas tran amp_late pp v(tank) from=2.6u to=2.61u
let ratio = amp_late/amp_early
echo "decay_ratio = $&ratio"
destroy all
tran 1n 40u 0 1n
meas tran tank_start find v(tank) at=1u
meas tran tank_peak max v(tank) from=1u to=40u
meas tran tank_final avg v(tank) from=38u to=40u
let overshoot = 100*(tank_peak - tank_final)/(tank_final - tank_start)
echo "load_overshoot_pct = $&overshoot"
.endc

.end
