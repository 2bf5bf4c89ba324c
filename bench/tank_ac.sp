* tank_ac: capacitance that the selected LNA puts on its tank, FBAR removed

VDD vdd 0 {vdd}
VEN1 enable1 0 {vdd}
VEN2 enable2 0 0
REN1 enable1 en1 1k
REN2 enable2 en2 1k
RBEN enable1 bias_en 1k

XBIAS vdd 0 bias_en vbn vg_lna vcasc vrep pre bias
XLNA1 vdd 0 rfin tank1 mixin en1 pre vg_lna vcasc vrep lna
XLNA2 vdd 0 rfin tank2 mixin en2 pre vg_lna vcasc vrep lna
XFBAR2 tank2 0 fbar2
RSRC rfin 0 50

* MIXER AS THE NEXT STAGE
* LO at the on state of LOP
XMIX vdd 0 mixin vdd 0 bias_en ldp ldn ifp ifn mixer

ITEST 0 tank1 DC 0 AC 1

.include fbar.spice

.control
set num_threads=1
ac lin 3 2.40e9 2.42e9
let ytank = 1/v(tank1)
let cap = 1e15*imag(ytank)/(2*pi*frequency)
let cond = 1e6*real(ytank)
let cap_ff = cap[1]
let cond_us = cond[1]
echo "tank_cap_ff = $&cap_ff"
echo "tank_g_us = $&cond_us"
.endc

.end
