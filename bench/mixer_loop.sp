* mixer_loop: small-step response of the mixer's constant-gm loop
* The step reaches vgm through xrg, and the closure takes the extra current back out through xqd and xqm, so
* their gate q follows the closed loop's step response, whose overshoot grows as the phase margin falls.

* SUPPLY AND PINS
* EN through about a buffer's output resistance; both LO pins high, as at the operating point of if_block.
VDD vdd 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
VLOP lop 0 {vdd}
VLON lon 0 {vdd}

* MIXIN
* The coupling capacitors of the two LNA outputs, about 50 fF each, hold MIXIN as in the receiver.
CSEL mixin 0 50f
CIDLE mixin 0 50f
ISTEP 0 mixin PWL(0 0 100n 0 101n 0.1u 1.1u 0.1u 1.101u 0)

* DEVICE UNDER TEST
XMIX vdd 0 mixin lop lon en ldp ldn ifp ifn mixer

.control
set num_threads=1
option method=trap
save v(xmix.q) v(xmix.vgm)
tran 0.1n 2.1u 0 0.2n
let vq = v(xmix.q)

* LEVELS
* Final levels over the last 100 ns before each step; each overshoot is read from its step to the next.
meas tran v_before avg vq from=0.0u to=0.1u
meas tran v_high avg vq from=1.0u to=1.1u
meas tran v_low avg vq from=2.0u to=2.1u

* STEP UP
* q rises, since xqm must sink the extra current.
let win = (time gt 0.1u) * (time lt 1.1u)
let over_up = 100 * (vecmax(vq * win) - v_high) / (v_high - v_before)

* STEP DOWN
* q falls back, and the largest drop is compared with the final one.
let win = (time gt 1.1u) * (time lt 2.1u)
let drop = vecmax((v_high - vq) * win)
let over_dn = 100 * (drop - (v_high - v_low)) / (v_high - v_low)

* LATE RIPPLE
* A loop that keeps ringing, or oscillates, leaves a ripple on q before the step down.
meas tran late_pp pp vq from=1.0u to=1.1u
let ripple = 100 * late_pp / abs(v_high - v_before)

* FIGURES
* The worst of the two overshoots and the late ripple; a step that moves q the wrong way reads 1000.
let over = over_up
if over_dn > over
  let over = over_dn
end
if ripple > over
  let over = ripple
end
if over < 0
  let over = 0
end
if v_high le v_before
  let over = 1000
end
let step_mv = 1e3 * (v_high - v_before)
meas tran g_before avg v(xmix.vgm) from=0.0u to=0.1u
meas tran g_high avg v(xmix.vgm) from=1.0u to=1.1u
let hold_uv = 1e6 * (g_high - g_before)
echo "overshoot_up_pct = $&over_up"
echo "overshoot_down_pct = $&over_dn"
echo "late_ripple_pct = $&ripple"
echo "overshoot_pct = $&over"
echo "q_step_mv = $&step_mv"
echo "vgm_hold_uv = $&hold_uv"
.endc
.end
