.subckt subtank VDD VSS RFIN TANK1 TANK2 LOP LON DET_OUT DET_REF BIAS_EN LNA_EN1 LNA_EN2 RX_EN SERVO_FAST

* BIAS
xbias VDD VSS BIAS_EN VBN VG_LNA VCASC VREP PRE bias

* LNA CHANNELS
* Multiplexed LNA: the channel is chosen by which LNA is biased, and both tanks share the mixer input, as in
* "Multi-Channel Ultra-Low-Power Receiver Architecture for Body Area Networks", sections 2.5 and 4.1.2.
xlna1 VDD VSS RFIN TANK1 MIXIN LNA_EN1 PRE VG_LNA VCASC VREP lna
xlna2 VDD VSS RFIN TANK2 MIXIN LNA_EN2 PRE VG_LNA VCASC VREP lna

* MIXER
xmixer VDD VSS MIXIN LOP LON BIAS_EN LDP LDN IFP IFN mixer

* IF CHAIN AND SERVO
xif VDD VSS IFP IFN IFOP IFON LDP LDN VBN RX_EN SERVO_FAST ifchain

* DETECTOR
xdet VDD VSS IFOP IFON DET_OUT DET_REF VBN PRE detector

* WIRE ESTIMATES
* The two LNA outputs meet at the mixer gate over about 60 um of Metal3 each
cw_mixin MIXIN VSS 6f
* RFIN runs from the pad to both input capacitors
cw_rfin RFIN VSS 15f
* Bias lines cross the die to every block
cw_vbn VBN VSS 20f
cw_vglna VG_LNA VSS 10f
cw_vcasc VCASC VSS 10f
cw_pre PRE VSS 15f
cw_vrep VREP VSS 15f
.ends subtank
