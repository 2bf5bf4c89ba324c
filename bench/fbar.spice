* Modified Butterworth-Van Dyke resonator with its package, after the reference thesis
* "Multi-Channel Ultra-Low-Power Receiver Architecture for Body Area Networks", section 3.2.
* Cp = 1 pF, Cm/Cp = 0.055 and Qp = 2 pi fp Lm/(Rm + Rp) = 1000, with Rm:Rp = 2:1.
* The same values hold at every corner and temperature.

.subckt fbar1 PAD GND
* series resonance 2.3576 GHz, unloaded parallel resonance 2.4216 GHz

* PACKAGE
CPAD PAD GND 60f
LBOND PAD TERM 1n

* RESONATOR
RS TERM TOP 0.5
LM TOP M1 82.7829n
CM M1 M2 55f
RM M2 GND 0.8405
CP TOP P1 1p
RP P1 GND 0.4202
.ends fbar1

.subckt fbar2 PAD GND
* series resonance 2.4166 GHz, unloaded parallel resonance 2.4822 GHz

* PACKAGE
CPAD PAD GND 60f
LBOND PAD TERM 1n

* RESONATOR
RS TERM TOP 0.5
LM TOP M1 78.8109n
CM M1 M2 55f
RM M2 GND 0.8200
CP TOP P1 1p
RP P1 GND 0.4100
.ends fbar2
