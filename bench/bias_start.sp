* bias_start: start of every bias loop after a slow supply ramp and after an enable step

* SUPPLY AND ENABLE
* BIAS_EN and LNA_EN1 follow the supply during the ramp, drop at 25 us and rise again at 30 us.
VDD vdd 0 PWL(0 0 20u {vdd})
VDDL vddl 0 PWL(0 0 20u {vdd})
VDDM vddm 0 PWL(0 0 20u {vdd})
VENG engate 0 PWL(0 1 25u 1 25.1u 0 30u 0 30.1u 1)
BEN enable 0 V = v(vdd)*v(engate)
RBEN enable bias_en 1k
REN1 enable lna_en1 1k
REN2 lna_en2 0 1k

* BIAS AND ITS LOADS
* Both LNA channels with their resonators, the mixer with its LO at the on state of LOP, and 23 unit sinks
* on VBN that with the probe below make the chip's 24: twelve in the IF chain (three tails of three, the
* servo tail of two, the common-mode return) and twelve in the detector (two output sinks of two, two
* precharge sinks of four).
.include fbar.spice
XBIAS vdd 0 bias_en vbn vg_lna vcasc vrep pre bias
XLNA1 vddl 0 rfin tank1 mixin lna_en1 pre vg_lna vcasc vrep lna
XLNA2 vddl 0 rfin tank2 mixin lna_en2 pre vg_lna vcasc vrep lna
XFBAR1 tank1 0 fbar1
XFBAR2 tank2 0 fbar2
RSRC rfin 0 50
XMIX vddm 0 mixin vddm 0 bias_en ldp ldn ifp ifn mixer
XSINK vdd vbn 0 0 sg13_lv_nmos w=92u l=1u ng=23 as=31.3p ad=31.3p ps=196u pd=196u

* LOOP PROBES
* A unit sink on VBN and a finger of the LNA input device on VG_LNA; the mixer loop is read from the
* mixer's own supply current.
VREF vdd refd 0
XREF refd vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VLNA vdd lnad 0
XLNAREF lnad vg_lna 0 0 sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

.control
set num_threads=1
save i(vref) i(vlna) i(vddm)
tran 5n 35u 0 5n
let iref = i(vref)
let ilna = i(vlna)
let imix = -i(vddm)

* A loop that never starts has a final current near zero, so each loop must also cross a floor well below
* its operating value at every corner (1 uA for the probes, 5 uA for the mixer). A measure that finds no
* crossing fails, and the run is void.
meas tran iref_final avg iref from=34u to=35u
meas tran ilna_final avg ilna from=34u to=35u
meas tran imix_final avg imix from=34u to=35u
let iref_target = 0.9*iref_final
let ilna_target = 0.9*ilna_final
let imix_target = 0.9*imix_final
meas tran ref_ramp when iref=iref_target cross=last from=0 to=25u
meas tran ref_enable when iref=iref_target cross=last from=30u to=35u
meas tran lna_ramp when ilna=ilna_target cross=last from=0 to=25u
meas tran lna_enable when ilna=ilna_target cross=last from=30u to=35u
meas tran mix_ramp when imix=imix_target cross=last from=0 to=25u
meas tran mix_enable when imix=imix_target cross=last from=30u to=35u
meas tran ref_alive when iref=1u cross=last from=30u to=35u
meas tran lna_alive when ilna=1u cross=last from=30u to=35u
meas tran mix_alive when imix=5u cross=last from=30u to=35u

* LATEST START
* After the ramp a loop counts from the supply reaching its value at 20 us, after enable from 30 us.
let starts = vector(6)
let starts[0] = ref_ramp - 20u
let starts[1] = ref_enable - 30u
let starts[2] = lna_ramp - 20u
let starts[3] = lna_enable - 30u
let starts[4] = mix_ramp - 20u
let starts[5] = mix_enable - 30u
let starts = starts*(starts gt 0)
let alive = ref_alive + lna_alive + mix_alive
let ref_us = 1e6*vecmax(starts[0,1])
let lna_us = 1e6*vecmax(starts[2,3])
let mix_us = 1e6*vecmax(starts[4,5])
let start = 1e6*vecmax(starts)
echo "ref_start_us = $&ref_us"
echo "lna_start_us = $&lna_us"
echo "mix_start_us = $&mix_us"
echo "start_us = $&start"
echo "alive_checks_s = $&alive"

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
