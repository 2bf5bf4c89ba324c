* bias_start: beta-multiplier start after a slow supply ramp and after an enable step

* SUPPLY AND ENABLE
* BIAS_EN follows the supply during the ramp, drops at 25 us and rises again at 30 us.
VDD vdd 0 PWL(0 0 20u {vdd})
VENG engate 0 PWL(0 1 25u 1 25.1n 0 30u 0 30.1u 1)
BEN enable 0 V = v(vdd)*v(engate)
RBEN enable bias_en 1k

XBIAS vdd 0 bias_en vbn vg_lna vg_mix vrep bias

* LOADS OF THE OTHER BLOCKS
* Sixteen unit sinks on VBN, the mixer transconductor and both LNA input devices behind
* their bias resistors, and an idle tank with its C_B on VREP.
XSINK vdd vbn 0 0 sg13_lv_nmos w=64u l=1u ng=16 as=21.8p ad=21.8p ps=136u pd=136u
VREF vdd refd 0
XREF refd vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRMIX vg_mix mixg 0 rhigh w=0.5u l=34u b=0
XMIX vdd mixg 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRL1 vg_lna lg1 0 rhigh w=0.5u l=34u b=0
XL1 vdd lg1 0 0 sg13_lv_nmos w=34.8u l=0.2u ng=29 as=11.83p ad=11.83p ps=70.28u pd=70.28u
XRL2 vg_lna lg2 0 rhigh w=0.5u l=34u b=0
XL2 vdd lg2 0 0 sg13_lv_nmos w=34.8u l=0.2u ng=29 as=11.83p ad=11.83p ps=70.28u pd=70.28u
RIDLE vrep idle 100
CIDLE idle 0 1.2p
RIDLEB idle idleb 110k
CIDLEB idleb vdd 30p

.control
set num_threads=1
save i(vref) v(vbn) v(vrep)
tran 5n 35u 0 5n
let iref = i(vref)
meas tran iref_final avg iref from=34u to=35u
let target = 0.9*iref_final
meas tran t_ramp when iref=target cross=last from=0 to=25u
meas tran t_enable when iref=target cross=last from=30u to=35u
let start_ramp = t_ramp - 20u
if start_ramp < 0
  let start_ramp = 0
end
let start_enable = t_enable - 30u
let start = 1e6*start_ramp
if start_enable > start_ramp
  let start = 1e6*start_enable
end
echo "start_us = $&start"
.endc

.end
