DC servo of the IF chain: closed-loop high-pass corner and loop phase margin

* SUPPLY AND BIAS
* Each loop has a bias cell of its own. Sharing VBN let the broken loop's test current reach the
* closed loop through the tails of the drawn chain, whose parasitics are not symmetric.
vdd VDD 0 {vdd}
vss VSS 0 0
vrx RX_EN 0 {vdd}
vfast SERVO_FAST 0 0
xbias VDD VSS VDD VBN VG_LNA VCASC VREP PRE bias
xbiasb VDD VSS VDD VBNB VG_LNAB VCASCB VREPB PREB bias

* LO STATIC AT COMMON MODE
vlop LOP 0 {vdd/2}
vlon LON 0 {vdd/2}

* CLOSED LOOP
* A differential test voltage sits in series between the mixer poles and the chain input.
xmixc VDD VSS mixinc LOP LON VDD ldpc ldnc ifpc ifnc mixer
ccpl1 mixinc 0 50f
ccpl2 mixinc 0 50f
vtp ifpc inpc dc 0 ac 0.5
vtn ifnc innc dc 0 ac 0.5 180
xifc VDD VSS inpc innc outpc outnc ldpc ldnc VBN RX_EN SERVO_FAST ifchain
xdetc VDD VSS outpc outnc detoc detrc VBN VSS detector
cdoc detoc 0 1p
cdrc detrc 0 1p

* BROKEN LOOP
* The injection currents are opened at AC by the inductors and run into large capacitors, while a
* differential test current drives the mixer loads. The operating point stays that of the closed loop.
xmixb VDD VSS mixinb LOP LON VDD ldpb ldnb ifpb ifnb mixer
ccpl3 mixinb 0 50f
ccpl4 mixinb 0 50f
xifb VDD VSS ifpb ifnb outpb outnb injpb injnb VBNB RX_EN SERVO_FAST ifchain
xdetb VDD VSS outpb outnb detob detrb VBNB VSS detector
cdob detob 0 1p
cdrb detrb 0 1p
lbp injpb ldpb 1e9
lbn injnb ldnb 1e9
vsp injpb cbp 0
vsn injnb cbn 0
cbp cbp 0 1
cbn cbn 0 1
itp 0 ldpb dc 0 ac 0.5
itn 0 ldnb dc 0 ac 0.5 180

.control
let mode = 0
while mode < 2
  op
  if mode = 1
    let supply = v(VDD)
    alter vfast dc = $&supply
    op
  end
  ac dec 40 1 1g
  let gain = vdb(outpc, outnc)
  let peak = vecmax(gain)
  let edge = peak - 3
  meas ac fc when gain = $&edge rise = 1
  let loop = (i(vsn) - i(vsp))
  let loopdb = 20 * log10(mag(loop) + 1e-30)
  let loopdeg = 180 / pi * cph(loop)
  meas ac fu when loopdb = 0 fall = 1
  meas ac phu find loopdeg at = $&fu
  let corner = fc / 1e3
  * The continuous phase starts near 0 for negative feedback and near 180 for a loop of the wrong sign,
  * so it is taken into (-360, 0] before the margin is read.
  let phase = phu
  if phu > 0
    let phase = phu - 360
  end
  let margin = 180 + phase
  if mode = 0
    set corner_normal = $&corner
    set margin_normal = $&margin
    set passband = $&peak
  else
    set corner_fast = $&corner
    set margin_fast = $&margin
  end
  let mode = mode + 1
end

* FIGURES
let worst = $margin_normal
if $margin_fast < $margin_normal
  let worst = $margin_fast
end
echo "hp_corner_khz = $corner_normal"
echo "phase_margin_deg = $&worst"
echo "fast_corner_khz = $corner_fast"
echo "margin_normal_deg = $margin_normal"
echo "margin_fast_deg = $margin_fast"
echo "passband_db = $passband"

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
