* SUPPLY
vvdd vdd 0 {vdd}

* RF SOURCE
* 50 ohm source, 1 nH bond wire and 60 fF pad; erf is the source voltage
rrf rfsrc rfbond 50
lrf rfbond rfin 1n
cpad rfin 0 60f

* RESONATORS
.include fbar.spice
xfbar1 tank1 0 fbar1
xfbar2 tank2 0 fbar2

* RECEIVER
.include ../ip/subtank.spice
xdut vdd 0 rfin tank1 tank2 lop lon det_out det_ref bias_en lna_en1 lna_en2 rx_en servo_fast subtank
cdet_out det_out 0 1p
cdet_ref det_ref 0 1p
