* lna_ac: pin to mixer gate gain of each channel by .ac, and the operating point of each transconductor
* The mixer sits at its LO's on state (LOP high, LON low), so the transconductor works at its own drain voltage.

* SUPPLY AND RF SOURCE
* 50 ohm source, 1 nH bond wire and 60 fF pad
vvdd vdd 0 {vdd}
vsrc rfsrc 0 dc 0 ac 1
rrf rfsrc rfbond 50
lrf rfbond rfin 1n
cpad rfin 0 60f

* CONTROL PINS
ven1 en1_src 0 {vdd}
ren1 en1_src lna_en1 1k
ven2 en2_src 0 0
ren2 en2_src lna_en2 1k
rbias vdd bias_en 1k

* BLOCKS
.include fbar.spice
xfbar1 tank1 0 fbar1
xfbar2 tank2 0 fbar2
xbias vdd 0 bias_en vbn vg_lna vcasc vrep pre bias
xlna1 vdd 0 rfin tank1 mixin lna_en1 pre vg_lna vcasc vrep lna
xlna2 vdd 0 rfin tank2 mixin lna_en2 pre vg_lna vcasc vrep lna
xmix vdd 0 mixin lop lon bias_en ldp ldn ifp ifn mixer
vlop lop 0 {vdd}
vlon lon 0 0

.control
set num_threads=1

* OPERATING POINT, CHANNEL 1
op
let supply = v(vdd)
set supply = $&supply
let gm_lna_ms = 1e3*@n.xlna1.xm1.nsg13_lv_nmos[gm]
let id_lna_ua = 1e6*@n.xlna1.xm1.nsg13_lv_nmos[ids]
let gm_casc_ms = 1e3*@n.xlna1.xm2.nsg13_lv_nmos[gm]
let gm_mix_ms = 1e3*@n.xmix.xgm.nsg13_lv_nmos[gm]
let id_mix_ua = 1e6*@n.xmix.xgm.nsg13_lv_nmos[ids]
let drain_lna_mv = 1e3*v(xlna1.x)
let tank_dc_mv = 1e3*v(tank1)
let vrep_mv = 1e3*v(vrep)
echo "gm_lna_ms = $&gm_lna_ms"
echo "id_lna_ua = $&id_lna_ua"
echo "gm_casc_ms = $&gm_casc_ms"
echo "gm_mix_ms = $&gm_mix_ms"
echo "id_mix_ua = $&id_mix_ua"
echo "drain_lna_mv = $&drain_lna_mv"
echo "tank_dc_mv = $&tank_dc_mv"
echo "vrep_mv = $&vrep_mv"

* CHANNEL 1 SELECTED
ac lin 1201 2.38e9 2.50e9
let gain = vdb(mixin) - vdb(rfin)
meas ac g1_db find gain at=2.41e9
meas ac g1_other_db find gain at=2.47e9
let peak = vecmax(gain)
let f1_peak_mhz = 1e-6*vecmax(frequency*(gain ge peak))
let rej1_db = g1_db - g1_other_db
echo "f1_peak_mhz = $&f1_peak_mhz"
echo "rej1_db = $&rej1_db"

* CHANNEL 2 SELECTED
alter ven1 dc=0
alter ven2 dc=$supply
op
ac lin 1201 2.38e9 2.50e9
let gain = vdb(mixin) - vdb(rfin)
meas ac g2_db find gain at=2.47e9
meas ac g2_other_db find gain at=2.41e9
let peak = vecmax(gain)
let f2_peak_mhz = 1e-6*vecmax(frequency*(gain ge peak))
let rej2_db = g2_db - g2_other_db
echo "f2_peak_mhz = $&f2_peak_mhz"
echo "rej2_db = $&rej2_db"
.endc
.end
