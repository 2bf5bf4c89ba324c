IF-chain offset with the servo closed, and the nulling input with the servo held open

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
vrx RX_EN 0 {vdd}
vfast SERVO_FAST 0 0
xbias VDD VSS VDD VBN VG_LNA VCASC VREP PRE bias

* LO STATIC AT COMMON MODE
vlop LOP 0 {vdd/2}
vlon LON 0 {vdd/2}

* CHAIN WITH THE MIXER AS SOURCE AND LOAD
* vtp carries the AC test signal and the DC nulling sweep in series with the chain input.
xmix VDD VSS MIXIN LOP LON VDD LDP LDN IFP IFN mixer
ccpl_sel MIXIN 0 50f
ccpl_idle MIXIN 0 50f
vtp IFP INP dc 0 ac 1
vtn IFN INN dc 0
xif VDD VSS INP INN OUTP OUTN LDP LDN VBN RX_EN SERVO_FAST ifchain
xdet VDD VSS OUTP OUTN DET_OUT DET_REF VBN VSS detector
cdet_out DET_OUT 0 1p
cdet_ref DET_REF 0 1p

.control

* SERVO CLOSED
op
let out_dc = v(OUTP) - v(OUTN)
set out_dc = $&out_dc
ac lin 1 30meg 30meg
let gain = mag(v(OUTP) - v(OUTN))
let offset = abs($out_dc) / gain * 1e3
let gain_db = db(gain)
set offset_mv = $&offset
set chain_gain_db = $&gain_db

* SERVO HELD OPEN
* RX_EN low holds the integrator at its common mode, so the output is nulled by the input alone.
alter vrx dc = 0
dc vtp -0.2 0.2 0.1m
let vout = v(OUTP) - v(OUTN)
meas dc null when vout = 0 cross = 1
let open_offset_mv = abs(null) * 1e3

echo "offset_mv = $offset_mv"
echo "open_offset_mv = $&open_offset_mv"
echo "chain_gain_db = $chain_gain_db"

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
