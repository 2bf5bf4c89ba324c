* lna_ac: pin to mixer gate gain of each channel by .ac, and the operating point of each transconductor
* Both LO pins sit at VDD, so each switch carries half the mixer tail, as under a running LO on average, and the
* transconductor works at its own drain voltage.

* SUPPLY AND RF SOURCE
* 50 ohm source, 1 nH bond wire and 60 fF pad
vvdd vdd 0 {vdd}
vsrc rfsrc 0 dc 0 ac 1
rrf rfsrc rfbond 50
lrf rfbond rfin 1n
cpad rfin 0 60f

* TANK PROBE CURRENTS
* Zero except in the tank impedance runs
itank1 0 tank1 dc 0 ac 0
itank2 0 tank2 dc 0 ac 0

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
vlon lon 0 {vdd}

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
let short_kohm = 1e-3/@n.xlna2.xby.nsg13_lv_nmos[gds]
echo "short_kohm = $&short_kohm"

* OPERATING POINT CHECK
* The selected input device, cascode and load must be saturated and the mixer balanced, or the .ac reads
* another circuit. op_check is 1 when all four hold.
let room_in = @n.xlna1.xm1.nsg13_lv_nmos[vds] - @n.xlna1.xm1.nsg13_lv_nmos[vdss]
let room_casc = @n.xlna1.xm2.nsg13_lv_nmos[vds] - @n.xlna1.xm2.nsg13_lv_nmos[vdss]
let room_load = abs(@n.xlna1.xmp.nsg13_lv_pmos[vds]) - abs(@n.xlna1.xmp.nsg13_lv_pmos[vdss])
let op_headroom_mv = 1e3*room_in
if room_casc < room_in
  let op_headroom_mv = 1e3*room_casc
end
if room_load < op_headroom_mv/1e3
  let op_headroom_mv = 1e3*room_load
end
let switch_p = @n.xmix.xswp.nsg13_lv_nmos[ids]
let switch_n = @n.xmix.xswn.nsg13_lv_nmos[ids]
let mixer_split_pct = 100*abs(switch_p - switch_n)/(switch_p + switch_n)
let op_check = (op_headroom_mv gt 0) * (mixer_split_pct lt 10)
echo "op_headroom_mv = $&op_headroom_mv"
echo "mixer_split_pct = $&mixer_split_pct"
echo "op_check = $&op_check"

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

* REJECTION AT THE SELECTED TANK
* A path around the selected tank shows as rejection lost between TANK1 and the mixer gate.
let gain_tank = vdb(tank1) - vdb(rfin)
meas ac t1_db find gain_tank at=2.41e9
meas ac t1_other_db find gain_tank at=2.47e9
let rej1_tank_db = t1_db - t1_other_db
let rej1_loss_db = rej1_tank_db - rej1_db
echo "rej1_tank_db = $&rej1_tank_db"
echo "rej1_loss_db = $&rej1_loss_db"

* LOADED Q OF TANK 1
* A 1 A probe current into the tank with the RF source silent. The peak of the impedance gives the tank's
* loaded Q from its 3 dB width, signed by the real part there, so a net negative conductance (a tank that
* would grow rather than ring down) reads negative.
alter @vsrc[acmag] = 0
alter @itank1[acmag] = 1
ac lin 2001 2.400e9 2.420e9
let z = mag(v(tank1))
let zpeak = vecmax(z)
let inside = z ge zpeak/sqrt(2)
let f_centre = vecmax(frequency*(z ge zpeak))
let f_high = vecmax(frequency*inside)
let f_low = -vecmax(-frequency*inside - 1e12*(1 - inside))
let sign1 = 2*((vecmax(real(v(tank1))*(z ge zpeak)) + vecmin(real(v(tank1))*(z ge zpeak))) gt 0) - 1
let tank1_q = sign1*f_centre/(f_high - f_low)
echo "tank1_q = $&tank1_q"
let tank1_offset_khz = 1e-3*(f_centre - 2.41e9)
echo "tank1_offset_khz = $&tank1_offset_khz"
alter @itank1[acmag] = 0
alter @vsrc[acmag] = 1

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

* LOADED Q OF TANK 2
alter @vsrc[acmag] = 0
alter @itank2[acmag] = 1
ac lin 2001 2.460e9 2.480e9
let z = mag(v(tank2))
let zpeak = vecmax(z)
let inside = z ge zpeak/sqrt(2)
let f_centre = vecmax(frequency*(z ge zpeak))
let f_high = vecmax(frequency*inside)
let f_low = -vecmax(-frequency*inside - 1e12*(1 - inside))
let sign2 = 2*((vecmax(real(v(tank2))*(z ge zpeak)) + vecmin(real(v(tank2))*(z ge zpeak))) gt 0) - 1
let tank2_q = sign2*f_centre/(f_high - f_low)
echo "tank2_q = $&tank2_q"
let tank2_offset_khz = 1e-3*(f_centre - 2.47e9)
echo "tank2_offset_khz = $&tank2_offset_khz"
.endc
.end
