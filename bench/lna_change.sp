* lna_change: channel 1 to channel 2 with break-before-make, no RF

* SUPPLY AND ENABLES
* Both enables are low from 1.00 to 1.05 us, then channel 2 is selected.
VDD vdd 0 {vdd}
VDD2 vdd2 0 {vdd}
VENG1 g1 0 PWL(0 1 1u 1 1.0001u 0)
VENG2 g2 0 PWL(0 0 1.05u 0 1.0501u 1)
BEN1 enable1 0 V = {vdd}*v(g1)
BEN2 enable2 0 V = {vdd}*v(g2)
REN1 enable1 en1 1k
REN2 enable2 en2 1k
VBEN enable 0 {vdd}
RBEN enable bias_en 1k

XBIAS vdd 0 bias_en vbn vg_lna vg_mix vrep bias
XLNA1 vdd 0 rfin tank1 out en1 vg_lna vrep vbn lna
XLNA2 vdd2 0 rfin tank2 out en2 vg_lna vrep vbn lna
XFBAR1 tank1 0 fbar1
XFBAR2 tank2 0 fbar2
RSRC rfin 0 50

* MIXER INPUT ESTIMATE
CMIX out 0 20f
RMIX out vg_mix 100k

* DC OF TANK 2
* A 10 ns low-pass removes the FBAR ring-down so the DC level can be read.
RLP tank2 tank2_dc 1k
CLP tank2_dc 0 10p

.include fbar.spice

.control
set num_threads=1
option method=trap
save v(tank2_dc) i(vdd2)
tran 10p 6u 0 20p
let iload = -i(vdd2)
meas tran level_final avg v(tank2_dc) from=5.5u to=6u
meas tran level_max max v(tank2_dc) from=1.05u to=6u
meas tran level_min min v(tank2_dc) from=1.05u to=6u
meas tran iload_final avg iload from=5.5u to=6u
let up = level_max - level_final
let down = level_final - level_min
let step_mv = 1000*up
if down > up
  let step_mv = 1000*down
end
echo "tank_step_mv = $&step_mv"
let outside = abs(iload - iload_final) gt 0.05*iload_final
let last_out = vecmax(time*outside)
let settle_ns = 1e9*(last_out - 1.05u)
echo "load_settle_ns = $&settle_ns"
.endc

.end
