# LNA bias loop stuck near zero current

## What failed

The first constant-gm loop for the LNA took its cascode gate (VCASC) from a third branch of its own PMOS mirror. In a transient from BIAS_EN low at tt (schematic, a scratch deck of the bias and both LNAs that is not kept), VG_LNA sat at 0.25 V for more than 0.7 us and the LNA drew no current until about 2.6 us after the enable pin.

## Cause

- With the loop at low current, VCASC was low too, so the cascode fingers above XLA and XLB held both loop devices near zero drain voltage. The loop had a second, low-current state of its own.
- The start-up device sensed VG_LNA. At 0.25 V its sense transistor already drew enough of the 0.4 uA start-up current to turn the kick nearly off, so the loop crept up over about 1 us.
- VCASC carried a 1.35 pF capacitor fed by 2.5 uA, which alone took 0.4 us to charge.

## Fix

- VCASC comes from the reference (5 uA from PG into a cascode finger above 60 kOhm of rppd), so the loop's cascodes are biased as soon as the reference runs, and its capacitor is 294 fF.
- The start-up senses the loop current itself. XPS copies it into 1 MOhm, and XSUL feeds VG_LNA from BIAS_EN until about 0.9 uA flows. XSUL is 0.5/4 um, so VG_LNA does not run far past its level before the loop takes over.
- The LNA gate resistors were cut from 110 kOhm to 20 kOhm, so the 1 pF of each gate node settles in about 25 ns.

With every loop read, bias_start gives the latest start at 0.35, 0.47 and 0.34 us at tt, ss_cold and ff_hot (schematic, in the signoff run of the clean-clone CI of revision 5fc964d).
