* rf_ch1: gain and rejection with channel 1 selected
* Trapezoidal integration lowers the 2.41 GHz resonance by (2 pi f h)^2/12, so the step stays at 2 ps.
* Each tone starts with the selected resonator in its steady state for that tone (bench/tone_start.ngs),
* and the LO swells over its first 100 ns, so that nothing rings the tank at the start. The 300 ns gain
* window then waits only for the servo: it starts at 0.4 us, after the fast mode and the step that ends it
* (design note on the resonator start).

.include chain.inc
.include lo.inc
.param lo_swell=100n
vrf rfsrc 0 dc 0 ac 1 sin(0 100u 2.41g 0 0)

* CONTROL PINS
* Held as the control block leaves them, through about a buffer's output resistance
vbias bias_src 0 {vdd}
rbias bias_src bias_en 1k
ven1 en1_src 0 {vdd}
ren1 en1_src lna_en1 1k
ven2 en2_src 0 0
ren2 en2_src lna_en2 1k
vrx rx_src 0 {vdd}
rrx rx_src rx_en 1k
vfast fast_src 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0)
rfast fast_src servo_fast 1k

.param maxstep=2p
.csparam maxstep={maxstep}
.param tones=2
.csparam tones={tones}
.option method=trap klu
.control
set resonator = xfbar1
set wr_singlescale
set wr_vecnames

* TONE AT THE SELECTED CHANNEL
let tone = 2.41e9
source bench/tone_start.ngs
save v(rfin) v(xdut.ifop) v(xdut.ifon) i(vvdd) v(vdd)
tran 2p 0.7u 0.39u $&maxstep
rusage all
let supply = -i(vvdd)*v(vdd)
meas tran supply_w avg supply from=0.4u to=0.7u
let power_mw = supply_w*1e3
print power_mw
let pin = v(rfin)
let ifd = v(xdut.ifop)-v(xdut.ifon)
if $tone_balanced = 1
  wrdata rf_sel.txt pin ifd
end

* TONE AT THE OTHER CHANNEL
* A deck that sets tones = 1 runs the selected tone alone.
if tones = 2
  let tone = 2.47e9
  source bench/tone_start.ngs
  save v(rfin) v(xdut.ifop) v(xdut.ifon) i(vvdd) v(vdd)
  tran 2p 0.7u 0.39u $&maxstep
  let pin = v(rfin)
  let ifd = v(xdut.ifop)-v(xdut.ifon)
  if $tone_balanced = 1
    wrdata rf_oth.txt pin ifd
  end
end

* COST, for the CI record
rusage all
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
