* rf_ch2: gain and rejection with channel 2 selected
* Trapezoidal integration lowers the 2.47 GHz resonance by (2 pi f h)^2/12, so the step stays at 2 ps.

.include chain.inc
.include lo.inc
vrf rfsrc 0 dc 0 sin(0 100u 2.47g 0 0)

* CONTROL PINS
* Held as the control block leaves them, through about a buffer's output resistance
vbias bias_src 0 {vdd}
rbias bias_src bias_en 1k
ven1 en1_src 0 0
ren1 en1_src lna_en1 1k
ven2 en2_src 0 {vdd}
ren2 en2_src lna_en2 1k
vrx rx_src 0 {vdd}
rrx rx_src rx_en 1k
vfast fast_src 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0)
rfast fast_src servo_fast 1k

.param maxstep=2p
.option method=trap klu
.tran 2p 1u 0.69u {maxstep}
.control
save v(rfin) v(xdut.ifop) v(xdut.ifon) i(vvdd) v(vdd)

* TONE AT THE SELECTED CHANNEL
run
let supply = -i(vvdd)*v(vdd)
meas tran supply_w avg supply from=0.7u to=1u
let power_mw = supply_w*1e3
print power_mw
let pin = v(rfin)
let ifd = v(xdut.ifop)-v(xdut.ifon)
set wr_singlescale
set wr_vecnames
wrdata rf_sel.txt pin ifd

* TONE AT THE OTHER CHANNEL
alter @vrf[sin] = [ 0 100u 2.41g 0 0 ]
run
let pin = v(rfin)
let ifd = v(xdut.ifop)-v(xdut.ifon)
wrdata rf_oth.txt pin ifd

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
