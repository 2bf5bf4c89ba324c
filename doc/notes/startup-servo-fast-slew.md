# The servo's fast mode slewed too slowly out of a saturated chain

## What failed

With SERVO_FAST moved into the first microsecond (cycles 6 to 20), the startup bench settled at 1.2 us at tt, but mismatch sample 5 at ss_cold took 4.29 us (schematic, `signoff sim signoff/subtank.toml startup --corner tt,ss_cold,ff_hot --samples 10`, RTL with FastEnd 20). A probe of that sample showed why:

- The mixer's gm loop starts about 0.55 us after BIAS_EN at ss_cold, and with the LO held at common mode the switching pair amplifies its own mismatch to about 70 mV at the IF input.
- The chain saturates, with about 0.25 V across its outputs. The fast mode of the first cut bypassed the 0.9 MOhm resistor but kept 80 kOhm from OUTP, so a saturated chain drove only about 1.4 uA into the 10 pF integrator, about 0.1 V/us. The integrator needed 45 mV, so it was still short of it when fast mode ended, and the normal mode then slewed at a twelfth of that rate.

The loop's slewing time out of saturation is about x A / (Y_sat w), for an offset x at the chain input, the chain gain A in the loop, the saturated swing Y_sat and the loop's corner w. At a fixed corner, only a lower A or a wider swing shortens it.

## Fix

- In fast mode the servo senses the second stage (o2p, o2n) through 12 kOhm and a PMOS switch, instead of OUTP through 80 kOhm. A third of the chain's gain and the second stage's wider swing are then in the loop, and the third stage's pole leaves it. The two resistors of the normal path are merged into one of about 1 MOhm.
- `signoff sim signoff/subtank.toml servo --corner tt,ss_cold,ff_hot` (schematic): normal corner 529/358/744 kHz and margin 88.7/89.1/88.4 deg, as before; fast corner 4.0/3.0/4.9 MHz at a margin of 80.5/82.0/80.3 deg, where the CI run of revision 5fc964d had 69.0 to 74.7 deg in fast mode (tt/ss_cold/ff_hot).
- The loop is proportional, so in fast mode the residual at OUTP is the third stage's gain times the residual at o2, about three times that of normal mode. DET_OUT then sits a few mV high until fast mode ends and relaxes with the normal corner (0.3 to 0.45 us). FastEnd is therefore no later than it must be: cycle 24, which leaves room after the precharge pulse.
