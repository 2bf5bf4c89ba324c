* Modified Butterworth-Van Dyke resonator with its package, after the reference thesis
* "Multi-Channel Ultra-Low-Power Receiver Architecture for Body Area Networks", section 3.2.
* Cp = 1 pF, Cm/Cp = 0.055 and Qp = 2 pi fp Lm/(Rm + Rp) = 1000, with Rm:Rp = 2:1.
* The same values hold at every corner and temperature. Lm puts the loaded peak at the channel centre at tt
* with the LNA and mixer of this revision (lna_ac: tank1_offset_khz and tank2_offset_khz 0 at tt).
* VM is 0 V, except in a bench that gives the motional branch its steady state for a tone at t = 0
* (bench/tone_start.ngs): there it holds the motional capacitor's voltage in the operating point and
* returns to 0 V in the first picosecond.

.subckt fbar1 PAD GND
* series resonance 2.3573 GHz, unloaded parallel resonance 2.4213 GHz

* PACKAGE
CPAD PAD GND 60f
LBOND PAD TERM 1n

* RESONATOR
RS TERM TOP 0.5
LM TOP M1 82.8791n
CM M1 M3 55f
VM M3 M2 0
RM M2 GND 0.8414
CP TOP P1 1p
RP P1 GND 0.4207
.ends fbar1

.subckt fbar2 PAD GND
* series resonance 2.4160 GHz, unloaded parallel resonance 2.4816 GHz

* PACKAGE
CPAD PAD GND 60f
LBOND PAD TERM 1n

* RESONATOR
RS TERM TOP 0.5
LM TOP M1 78.9009n
CM M1 M3 55f
VM M3 M2 0
RM M2 GND 0.8209
CP TOP P1 1p
RP P1 GND 0.4105
.ends fbar2
