* lna_change: channel 1 to channel 2 with break-before-make, no RF, from BIAS_EN low
* Without RF only DC levels are read, low-passed over 10 ns, so a 100 ps step is enough: the figures agree with
* a 20 ps run within 0.3 % (design note "The LNA benches need no 20 ps step").

* SUPPLY AND ENABLES
* BIAS_EN and channel 1 rise at 0.1 us; both channels are low from 2.00 to 2.05 us, then channel 2 is selected.
VDD vdd 0 {vdd}
VDD2 vdd2 0 {vdd}
VBEN bias_src 0 PWL(0 0 100n 0 100.1n {vdd})
RBEN bias_src bias_en 1k
VEN1 en1_src 0 PWL(0 0 100n 0 100.1n {vdd} 2u {vdd} 2.0001u 0)
VEN2 en2_src 0 PWL(0 0 2.05u 0 2.0501u {vdd})
REN1 en1_src en1 1k
REN2 en2_src en2 1k

XBIAS vdd 0 bias_en vbn vg_lna vcasc vrep pre bias
XLNA1 vdd 0 rfin tank1 out en1 pre vg_lna vcasc vrep lna
XLNA2 vdd2 0 rfin tank2 out en2 pre vg_lna vcasc vrep lna
XFBAR1 tank1 0 fbar1
XFBAR2 tank2 0 fbar2
RSRC rfin 0 50

* MIXER AS THE NEXT STAGE
* LO at the on state of LOP
XMIX vdd 0 out vdd 0 bias_en ldp ldn ifp ifn mixer

* DC LEVELS AND THE LOAD CURRENT
* A 10 ns low-pass removes the FBAR ring-down so the DC levels can be read. The ring reaches the supply
* current through the load's gate-drain capacitance and C_B, and its samples alone would read as unsettled.
* Every node reaches its filter through a controlled-source copy. An RC hung on the tank itself puts 10 pF
* on it in the load loop's band and 1 kOhm across the FBAR, and reads the tank's swing low.
BTANK2 tank2_copy 0 V = v(tank2)
RLP tank2_copy tank2_dc 1k
CLP tank2_dc 0 10p
BMIXIN mixin_copy 0 V = v(out)
RLM mixin_copy mixin_dc 1k
CLM mixin_dc 0 10p
BVCASC vcasc_copy 0 V = v(vcasc)
RLV vcasc_copy vcasc_dc 1k
CLV vcasc_dc 0 10p
BLOAD isense 0 V = -1k*i(VDD2)
RLI isense iload_dc 1k
CLI iload_dc 0 10p

.include fbar.spice

.control
set num_threads=1
option method=trap
save v(tank2_dc) v(mixin_dc) v(vcasc_dc) v(iload_dc)
tran 10p 7u 0 100p
let iload = 1m*v(iload_dc)
meas tran level_final avg v(tank2_dc) from=6.5u to=7u
meas tran level_max max v(tank2_dc) from=2.05u to=7u
meas tran level_min min v(tank2_dc) from=2.05u to=7u
meas tran mixin_final avg v(mixin_dc) from=6.5u to=7u
meas tran mixin_max max v(mixin_dc) from=2.05u to=7u
meas tran mixin_min min v(mixin_dc) from=2.05u to=7u
meas tran vcasc_final avg v(vcasc_dc) from=6.5u to=7u
meas tran vcasc_min min v(vcasc_dc) from=2.05u to=7u
meas tran iload_final avg iload from=6.5u to=7u

* LARGEST EXCURSIONS AFTER THE CHANGE
* Tank and MIXIN either way from their final levels, VCASC below its own
let step_mv = 1000*(level_max - level_final)
if level_final - level_min > level_max - level_final
  let step_mv = 1000*(level_final - level_min)
end
let mixin_step_mv = 1000*(mixin_max - mixin_final)
if mixin_final - mixin_min > mixin_max - mixin_final
  let mixin_step_mv = 1000*(mixin_final - mixin_min)
end
let vcasc_dip_mv = 1000*(vcasc_final - vcasc_min)
echo "tank_step_mv = $&step_mv"
echo "mixin_step_mv = $&mixin_step_mv"
echo "vcasc_dip_mv = $&vcasc_dip_mv"
let outside = abs(iload - iload_final) gt 0.05*iload_final
let last_out = vecmax(time*outside)
let settle_ns = 1e9*(last_out - 2.05u)
echo "load_settle_ns = $&settle_ns"

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
