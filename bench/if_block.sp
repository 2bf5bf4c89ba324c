Mixer, IF chain and detector with the LO running: conversion gain, LO residue and detector step

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS VDD VBN VG_LNA VCASC VREP PRE bias

* CONTROL PINS
* Each pin is driven through about a buffer's output resistance, with SERVO_FAST high for the first 0.3 us.
vrx rx_src 0 {vdd}
rrx rx_src RX_EN 1k
vfast fast_src 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0)
rfast fast_src SERVO_FAST 1k

* LO
* 0 to vdd squares with 40 ps edges from 50 ohm, held at vdd/2 for the transient's operating point.
* The dc values put both pins high for the separate op that reads the transconductor.
.param tlo=409.8360656p
vlop lops 0 dc {vdd} pwl(0 {vdd/2} 20p {vdd} {tlo/2-20p} {vdd} {tlo/2+20p} 0 {tlo-20p} 0 {tlo+20p} {vdd}) r=20p
vlon lons 0 dc {vdd} pwl(0 {vdd/2} 20p 0 {tlo/2-20p} 0 {tlo/2+20p} {vdd} {tlo-20p} {vdd} {tlo+20p} 0) r=20p
rlop lops LOP 50
rlon lons LON 50

* RF TONE
* The 50 ohm source feeds the selected channel's coupling capacitor, and the idle channel's capacitor
* returns to its tank, which is shorted at RF.
vrf rfsrc 0 dc 0 sin(0 0.75m 2.41g 0.4u 0)
rrf rfsrc rfin 50
ccpl_sel rfin MIXIN 50f
ccpl_idle MIXIN 0 50f

* DEVICE UNDER TEST
xmix VDD VSS MIXIN LOP LON VDD LDP LDN IFP IFN mixer
xif VDD VSS IFP IFN OUTP OUTN LDP LDN VBN RX_EN SERVO_FAST ifchain
xdet VDD VSS OUTP OUTN DET_OUT DET_REF VBN VSS detector
cdet_out DET_OUT 0 1p
cdet_ref DET_REF 0 1p

.option method=trap
.control

* TRANSCONDUCTOR AND SWITCH AT THE OPERATING POINT
* Both LO pins high, so each switch carries half the tail current as on average while switching.
* The replica switch of the bias loop has its gate at VDD at the on switch's current density, so its
* VGS less its saturation voltage is the largest load drop that keeps an on switch saturated.
* The values are kept as variables, because the transient opens a new plot.
op
let gm_op = @n.xmix.xgm.nsg13_lv_nmos[gm]
let id_op = @n.xmix.xgm.nsg13_lv_nmos[ids]
let room_op = @n.xmix.xbs1.nsg13_lv_nmos[vgs] - @n.xmix.xbs1.nsg13_lv_nmos[vdss]
set gm_mix = $&gm_op
set id_mix = $&id_op
set switch_room = $&room_op

save v(MIXIN) v(IFP) v(IFN) v(OUTP) v(OUTN) v(DET_OUT) v(DET_REF) v(LDP) v(LDN) v(VDD)
tran 2p 1u 0.35u 2p

* FOURIER COMPONENTS OVER THE LAST 300 NS
* 9 IF periods, 723 RF periods and 732 LO periods fit the window exactly
let span = 0.3e-6
let wif = 2 * pi * 30e6
let wrf = 2 * pi * 2.41e9
let wlo = 2 * pi * 2.44e9
let vin = v(MIXIN)
let vmix = v(IFP) - v(IFN)
let vout = v(OUTP) - v(OUTN)
let vgate = v(IFP)

let xc = vin * cos(wrf * time)
let xs = vin * sin(wrf * time)
meas tran inc integ xc from = 0.7u to = 1u
meas tran ins integ xs from = 0.7u to = 1u
let in_amp = 2 / span * sqrt(inc^2 + ins^2)

let xc = vmix * cos(wif * time)
let xs = vmix * sin(wif * time)
meas tran mixc integ xc from = 0.7u to = 1u
meas tran mixs integ xs from = 0.7u to = 1u
let mix_amp = 2 / span * sqrt(mixc^2 + mixs^2)

let xc = vout * cos(wif * time)
let xs = vout * sin(wif * time)
meas tran outc integ xc from = 0.7u to = 1u
meas tran outs integ xs from = 0.7u to = 1u
let out_amp = 2 / span * sqrt(outc^2 + outs^2)

let xc = vgate * cos(wlo * time)
let xs = vgate * sin(wlo * time)
meas tran loc integ xc from = 0.7u to = 1u
meas tran los integ xs from = 0.7u to = 1u
let lo_gate = 2 / span * sqrt(loc^2 + los^2)

let xc = vmix * cos(wlo * time)
let xs = vmix * sin(wlo * time)
meas tran ldc integ xc from = 0.7u to = 1u
meas tran lds integ xs from = 0.7u to = 1u
let lo_diff = 2 / span * sqrt(ldc^2 + lds^2)

* DC AND DETECTOR
meas tran out_dc avg vout from = 0.7u to = 1u
let vdet = v(DET_OUT) - v(DET_REF)
meas tran det_before avg vdet from = 0.35u to = 0.4u
meas tran det_after avg vdet from = 0.95u to = 1u

* LOAD DROP
* Average over the window, servo current included, on the side with the larger drop
let vsupply = v(VDD)
let drop_p = vsupply - v(LDP)
let drop_n = vsupply - v(LDN)
meas tran dropp avg drop_p from = 0.7u to = 1u
meas tran dropn avg drop_n from = 0.7u to = 1u
let load_drop = dropp
if dropn > dropp
  let load_drop = dropn
end

* FIGURES
let conv_gain_db = 20 * log10(out_amp / in_amp)
let mixer_gain_db = 20 * log10(mix_amp / in_amp)
let chain_gain_db = 20 * log10(out_amp / mix_amp)
let lo_residue_mv = lo_gate * 1e3
let lo_residue_diff_mv = lo_diff * 1e3
let det_step_mv = (det_after - det_before) * 1e3
let if_amp_mv = out_amp * 1e3
let if_dc_mv = out_dc * 1e3
let headroom_mv = ($switch_room - load_drop) * 1e3
let load_drop_mv = load_drop * 1e3
let gm_mix_ms = $gm_mix * 1e3
let id_mix_ua = $id_mix * 1e6
echo "conv_gain_db = $&conv_gain_db"
echo "mixer_gain_db = $&mixer_gain_db"
echo "chain_gain_db = $&chain_gain_db"
echo "lo_residue_mv = $&lo_residue_mv"
echo "lo_residue_diff_mv = $&lo_residue_diff_mv"
echo "det_step_mv = $&det_step_mv"
echo "if_amp_mv = $&if_amp_mv"
echo "if_dc_mv = $&if_dc_mv"
echo "headroom_mv = $&headroom_mv"
echo "load_drop_mv = $&load_drop_mv"
echo "gm_mix_ms = $&gm_mix_ms"
echo "id_mix_ua = $&id_mix_ua"
.endc
.end
