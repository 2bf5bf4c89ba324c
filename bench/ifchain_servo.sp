IF chain with its DC servo: closed-loop high-pass corner and 30 MHz gain

* NEIGHBOURS
* The bias cell, the mixer and the detector are included as schematics, so the chain sees its own
* reference, source, servo load and output load. The LO pins are held at common mode, as in the
* receiver's servo bench.
.include $ROOT/ip/bias.spice
.include $ROOT/ip/mixer.spice
.include $ROOT/ip/detector.spice

* SUPPLY AND CONTROL
vdd VDD 0 {vdd}
vss VSS 0 0
vrx RX_EN 0 {vdd}
vfast SERVO_FAST 0 0
xbias VDD VSS VDD VBN VG_LNA VCASC VREP PRE bias
vlop LOP 0 {vdd/2}
vlon LON 0 {vdd/2}

* CHAIN UNDER TEST
* A differential test voltage sits in series between the mixer poles and the chain input.
xmix VDD VSS MIXIN LOP LON VDD LDP LDN IFP IFN mixer
ccpl_sel MIXIN 0 50f
ccpl_idle MIXIN 0 50f
vtp IFP INP dc 0 ac 0.5
vtn IFN INN dc 0 ac 0.5 180
xif VDD VSS INP INN OUTP OUTN LDP LDN VBN RX_EN SERVO_FAST ifchain
xdet VDD VSS OUTP OUTN DET_OUT DET_REF VBN VSS detector
cdet_out DET_OUT 0 1p
cdet_ref DET_REF 0 1p

.control
set num_threads=1
op
ac dec 40 1 1g

* CORNER AND GAIN
let gain = vdb(OUTP, OUTN)
let peak = vecmax(gain)
let edge = peak - 3
meas ac fc when gain = $&edge rise = 1
meas ac g30 find gain at = 30meg
let corner = fc / 1e3
echo "hp_corner_khz = $&corner"
echo "gain_30mhz_db = $&g30"
echo "passband_db = $&peak"

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
