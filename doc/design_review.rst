Design review
=============

The plan was read against the specification before any circuit was drawn, and the faults below were worked by hand from its numbers. Each row gives the failing case, how much it matters, what the design does about it, and the check that covers it. A second reading of the plan added the cases numbered R2, a reading of the landed first cut, with its netlists, records and waveforms, added the cases numbered R3, a reading of the corners and the drawn IF chain added the cases numbered R4, and a reading of the model and the IF chain's margin added the cases numbered R5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At a 15 ps trapezoidal step the 2.41 GHz tank moves down by about 10 MHz, eight half bandwidths, so gain reads about 18 dB low and channel 1 rejection about 13 dB low.
     - blocking
     - Trapezoidal integration only. The maximum step is 2 ps for gain and rejection and 3 ps for the eye benches, with the error stated in each deck.
     - ``make record-step`` (rf_ch1 at 2 ps against 1 ps, tt, aim 0.2 dB). With the resonator started in its steady state the 2 ps run reads the gain 0.283 dB and the rejection 0.349 dB low, so the aim is open in ``signoff/pending`` (design note on the step halving).
   * - 2
     - At a correct step a 1 us transient is 0.5 M points and the packet about 4.3 M, which can take longer than CI allows.
     - blocking
     - The step is never coarsened. The cost per time point is measured on rf_ch1 at its 2 ps step. The eye benches send bits 101 and end 10 ns after the last bit centre, burst from the receive operating point and wakeup from the enable pin. The long packet runs from its own configuration outside CI (``make packet``). ``make signoff`` gives signoff one job a core, and signoff starts the runs in the order of the rows, so the tank benches of the locked rows start first. Every deck behind a row reports its own CPU time.
     - ``make record-step`` (cost record, tt) and ``make record-ci`` (CI record: wall time of the last ``.ci/run`` against the 90-minute budget, and its five costliest runs)
   * - 3
     - One Q-1000 tank rejects a tone 60 MHz above it by only 28 to 30 dB (channel 1). Channel 2 is safe because its own series resonance sits near 2.41 GHz.
     - blocking
     - A Q cell of about 1.8 on each channel, coupling capacitors near 50 fF, and at most 10 fF of corner-dependent tank capacitance.
     - rejection_ch1 at every corner, tank_stability, ``make record-tank``
   * - 4
     - With an rhigh reference against rppd loads the servo corner spreads from 172 kHz to 1.75 MHz and gain at ss drops towards 45 dB.
     - blocking
     - The beta multiplier uses rppd and weak-inversion NMOS like the IF pairs, so gm times R holds over corners.
     - servo_corner and the gain rows at every corner
   * - 5
     - SERVO_FAST ended at 1.75 us while the bias may still be starting, so a die with offset settles late.
     - major
     - SERVO_FAST runs from cycle 6 to cycle 24 of the 20 MHz clock (0.3 to 1.2 us after the enable pin), after every bias loop has started (by 0.54 us after BIAS_EN at ss_cold) and after the precharge pulse PRE has fallen. The integrator is held at its common mode while RX_EN is low. The startup bench prints when PRE falls and when the fast mode ends, both from the enable pin, and fails if PRE falls later (1.04 and 1.21 us at ss_cold with the schematic IF chain, design note on PRE and the fast mode).
     - startup_mismatch (ten samples at tt), startup_ready_mismatch (ten samples at tt and at ss_cold), the PRE order check of every startup run and its unit tests, bias_start at every corner (at most 2 us), the RTL bench (tests/rtl) and ctrl_check for the cycles
   * - 6
     - With the LO static the switching pair amplifies its own mismatch four to six times, about 30 mV sigma at the IF input, and the servo rails.
     - major
     - A servo range of about 100 mV at the IF input, injected at the mixer loads.
     - startup_mismatch, if_offset
   * - 7
     - Eye benches that send bits before READY see the receiver still starting.
     - major
     - wakeup runs the whole circuit with its control logic from the enable pin. READY rises about 1.9 us into the run and the bits start at 2.0 us. If READY comes later, the deck prints an error and writes no eye, so the run fails. burst needs no start, because it runs from the receive operating point. After a channel change READY returns 1.1 to 1.15 us after the pin change, and the packet bench sends its channel 2 bits only after that.
     - burst_eye (every corner) and wakeup_eye (tt), both at least 10 mV, and channel_change_ready (change bench, every corner, at most 1.05 us). The packet bench runs outside CI (``make packet``), and its deck of this revision has not been run (eye record).
   * - 8
     - An idle tank pulled to VDD steps the mixer gate by several hundred millivolts at a channel change.
     - major
     - The idle tank is switched to a decoupled replica of its operating level, the load gate is held at the replica gate voltage, and READY stays low for 20 cycles after a change.
     - lna_change (channel_change_settle)
   * - 9
     - The self-biased PMOS load is an active inductor that rings with the tank capacitance at about 17 MHz for 0.3 to 0.5 us at every enable.
     - moderate
     - R_B C_B is made the dominant pole (about 3 us), with the gate pre-biased so that the slow pole adds no slewing.
     - load_damping
   * - 10
     - A LO pulse that starts at one rail puts all mixer current in one load at the operating point, and the servo is still recovering in the measurement window.
     - blocking
     - The LO sits at VDD/2 for the operating point. The gain benches let it swell over 100 ns with the resonator started in its steady state for the tone, hold SERVO_FAST high for the first 0.2 us and measure from 0.4 us (design note on the resonator start); the eye benches start it at t = 0 with SERVO_FAST high for 0.3 us. A gain measurement fails when the window's differential DC exceeds 10 mV.
     - unit tests of the measurement module, gain rows
   * - 11
     - The LO residue at the first IF gate, 20 to 29 mV after one pole, compresses IF stage 1 by up to 0.8 dB.
     - moderate
     - A second pole before the IF chain keeps the residue under 5 mV, and the model takes its mixer and IF gain from one transient of both blocks with the LO running.
     - if_block (residue printed), gain rows, model_gain
   * - 12
     - With the servo open any sample above about 4.6 mV clips the chain, so output over gain misreads the open offset.
     - cosmetic
     - The open offset is the input that nulls the output, found by a .dc sweep.
     - if_offset_open (stretch row)
   * - 13
     - Counting 120 cycles after the synchroniser puts READY at 6.1 us.
     - cosmetic
     - The count starts at the enable pin.
     - RTL bench (tests/rtl), ctrl_check
   * - R2.1
     - With channel 1 selected the idle channel's PMOS load still sources 100 uA into the replica, which rises by about 150 mV, and after a change the load gate needs about 1 us to recover through R_B.
     - major
     - A PMOS switch in each load's source, off while the channel is idle, a scaled copy of it in the replica, and the load gate held at the replica voltage.
     - channel_change_settle (own row on lna_change, every corner)
   * - R3.1
     - The RF blocks were biased by currents mirrored from the reference, so the LNA drew 64 uA at ss_cold and 161 uA at ff_hot, the Q cell's enhancement moved from 1.84 to 2.67 and the mixer reference from 3.0 to 5.5 uA. Gain fell to 43.6 and 44.1 dB and channel 1 rejection to 28.4 dB.
     - blocking
     - The LNA input device and its cascode are biased by a constant-gm loop of input-device fingers under cascode fingers, with rppd, and the mixer transconductor by a loop of its own fingers under a replica switch finger. A trim gate capacitor on each tank cancels most of the MIM corner shift, and the resonators were retuned once at tt.
     - ``make record-bias`` (gm at three corners; the LNA misses the 10 % aim, listed as gm-spread), gain and rejection rows at every corner
   * - R3.2
     - At ff_hot the mixer load drop reached about 0.5 V with the servo injection's common mode, the switches left saturation and the conversion gain fell from 10.7 to 6.4 dB.
     - blocking
     - A PMOS mirror returns the injection tail's common-mode current into the injection nodes, so only the correction current flows in the mixer loads. Gain was moved into larger mixer and first IF loads.
     - ``make record-mixer`` (headroom and conversion gain at three corners), gain rows
   * - R3.3
     - With BIAS_EN low, VREP, both tanks and both load gates float near 1.0 V. After enable the selected tank took about 2.6 us to reach its level and the idle gate was still 100 mV high at 7.9 us, while no row looked at the LNAs without RF.
     - blocking
     - A precharge pulse from the bias block enables both channels and shorts R_B for about 0.5 us after the reference starts, so each load is a diode at its own current. VREP is sunk by an input-device finger, so the idle gate keeps its level. VG_LNA is emptied while disabled, and the start-up and channel-change benches start from BIAS_EN low.
     - own row lna_ready (lna_start, every corner, at most 1.5 us), channel_change_settle
   * - R3.4
     - READY came at 6 us and SERVO_FAST at 2.0 to 3.6 us, while the chain had settled at 1.2 to 2.3 us.
     - major
     - SERVO_FAST runs from cycle 6 to cycle 24 (0.3 to 1.2 us after the enable pin) and READY rises at cycle 36 (1.8 us), 20 % over the slowest settling (1.48 us) that the startup bench gave over the three corners and ten mismatch samples each at tt and ss_cold with the schematic IF chain. With the chain drawn and extracted the slowest is 1.64 us, 10 % under READY. On the way three start-up faults were mended: the servo's fast mode now senses the second IF stage, so it slews out of a saturated chain several times faster; four switched sinks on each detector output speed its descent while PRE is high; and MIXIN is biased through 30 kOhm instead of 130 kOhm, so the tank step at the end of PRE no longer moves the mixer's offset for half a microsecond (design notes on the servo's fast-mode slew, the detector's descent and the precharge kick).
     - own rows startup_ready (every corner) and startup_ready_mismatch (ten samples at tt and at ss_cold), both at most 1.8 us; lna_ready stays at most 1.5 us
   * - R3.5
     - The from-enable eye benches took 2 to 3 hours a corner at their 3 ps step, past CI's limit.
     - blocking
     - burst runs from the receive operating point at every corner (bits from 0.7 us, 3.21 us in all), wakeup from the enable pin with the control logic at tt (bits after READY, 4.51 us in all), both at 3 ps with the step's error stated in the deck. The channel change with the logic is the bench change (no RF, 1 ns step). The long packet is a make target whose result is in doc/records/eyes.md.
     - burst_eye, wakeup_eye, own row channel_change_ready (change, every corner, at most 1.05 us after the pin change)
   * - R3.6
     - The revised bench set needs about 490 minutes of CPU, about 95 minutes on 8 loaded cores.
     - major
     - The eye benches end just after their last bit centre, the gain, eye and ring-down transients use the KLU solver (about 9 % less time by the kit and tool notes, not measured here), the startup bench ends at 4 us instead of 12, the LNA start-up and channel-change benches run at 100 ps instead of 20 ps (their figures agree within 0.3 %), and the noise estimate takes the mixer's conversion gain from a transient of the mixer and IF chain alone, now at 10 ps (design note on the conversion step). The model's block simulations and bit-error curve form one short bench (ber), its comparison with one 0.7 us transient of the analog top another (model), and the planted fault that moves a figure of the model fails a row of the short one. Each deck reports its own CPU time, and ``make record-ci`` writes the wall time and the five costliest runs of the last ``.ci/run`` into doc/records/ci.md. make signoff starts every run at once. The ``.ci/run`` of revision 3bdfd7d took 76 minutes, with wakeup the longest run (73 minutes of CPU). Since the IF chain is drawn, every bench that holds it simulates its extraction; Magic's netlist, one transistor a finger, cost 14 to 34 % more a time point than the schematic, so the dummies are poly only and the receiver's benches take the extraction with its parallel fingers merged, now as m copies of the drawn finger (design note on the extraction's cost, case R4.1).
     - doc/records/ci.md
   * - R3.7
     - The new self-biased loops have zero-current states of their own, and bias_start read only the reference.
     - major
     - bias_start reads the reference, the LNA loop (a finger on VG_LNA) and the mixer loop (its supply current) after the supply ramp and after enable, and each must also pass a floor well below its operating value. The planted fault lna_loop_startup removes the LNA loop's start-up device.
     - bias_start at every corner, fault lna_loop_startup
   * - R3.8
     - The LNA put 160 fF on its tank at ss_cold and 137 fF at ff_hot, 23 fF of spread against 10 fF.
     - major
     - Shared drains on TANK. The narrower idle switch that the review proposed cost channel 1 about 2.5 dB of rejection and was not taken. A trim gate capacitor whose inversion followed the tank level and the threshold was tried and removed again, because it relied on the MOS and MIM corners moving together (R4.4). The tank's centre now moves with the passive corner alone, by -0.46 and +0.49 MHz at worst-case and best-case passives.
     - ``make record-tank``, ``make record-crossings``
   * - R3.9
     - The LO residue across the first IF pair was 5.7 mV at tt and 7.7 mV at ff_hot against 5 mV.
     - moderate
     - The second pole before the IF chain moved to about 105 MHz.
     - ``make record-mixer``
   * - R3.10
     - The load damping was read at the load gate, while the tank node first jumps by the step over its RF conductance.
     - accepted
     - The reading at the load gate stands, because the gate is the tank's DC level averaged by R_B C_B. The tank jump is printed beside it.
     - load_damping (tank_jump_mv printed)
   * - R4.1
     - The merged extraction wrote two parallel 5 um fingers as one w=10u ng=2 device, which the kit's model gives about 2 fF less gate capacitance than the drawn fingers, so the chain's 30 MHz gain read 0.33 to 0.45 dB high. The merge had been compared on the servo corner only.
     - blocking, with R4.3
     - Parallel fingers are written as m copies of the drawn finger (w of one finger, ng=1, m fingers, the mean junctions), which keeps the gate capacitance and the mismatch spread. On this revision's extraction both netlists give the same 30 MHz gain to 0.001 dB at tt, ss_cold and ff_hot and the same servo corner at tt (design note on the extraction's cost).
     - unit tests of the merge (tests/test_merge_fingers.py), the comparison in that note
   * - R4.2
     - The layout's track and trunk lists ran p, n, p, n, so o1n coupled 7.3 fF to o2p, o2n 7.2 fF to OUTP and INJN 4.2 fF to o2p against under 0.6 fF on the other halves, and the loads stood 41 to 53 um from their pairs, so each stage output carried 29 to 48 fF of wire. Together they cost about 2.5 to 3.5 dB of the chain's 30 MHz gain.
     - major
     - Each stage's loads stand right above its pair, every pair of output tracks runs between two supply tracks, and no track of one stage runs beside one of another. The outputs now carry 6 to 12 fF, the largest coupling to another signal net is 1.5 fF against 1.3 fF on the other half, none is extracted between the mixer-load nets and the stage-2 outputs, and the extraction's 30 MHz gain is within 0.06 dB of the schematic's (design note on the IF chain's wire load, with the table of every differential net).
     - LVS and DRC in the IF chain's own sign-off, the layout_pair_swap fault, the gain rows
   * - R4.3
     - The gain rows missed at ss, 1.08 V, 70 C with worst-case passives (43.16 and 42.86 dB) and at ff, 1.32 V, 70 C with worst-case passives (45.02 and 44.58 dB). The 0.3 um IF pairs have an Early voltage under 1 V, so their drain conductance takes about 3 dB from each stage, more at low supply and high temperature.
     - blocking
     - The loads take the larger drop wherever the next stage leaves room for it: stage 2 goes from 33 to 49 kOhm and stage 3 from 25 to 35 kOhm, while stage 1, whose gate sits only 0.16 V below VDD, keeps 33 kOhm. Longer pairs were tried and lost more in gm/Id and gate capacitance than they gained in output resistance. The servo resistors go from 1.0 to 1.33 MOhm to hold the servo corner, and the chain current is unchanged. With R4.1 and R4.2, rf_ch1 and rf_ch2 on the extraction give at least 48.63 dB at every crossing (49.01 and 48.63 dB at ss, 1.08 V, 70 C, the worst), and the gain rows read 51.81 to 55.50 dB at the three corners in the CI run of revision b41c7ab (design note on the IF chain's gain at the crossings).
     - gain_ch1_hot and gain_ch2_hot (rf_ch1 and rf_ch2_gain at ss_cold and 70 C), the gain rows at every corner, ``make record-crossings``
   * - R4.4
     - Channel 1 rejection missed at ss, 1.08 V, 0 C with best-case passives (28.79 dB by rf_ch1) and had under 1 dB of margin at ff, 1.32 V with worst-case passives, where lna_ac and the transient disagreed by 1.4 dB. The tank trim gate capacitor cancels the MIM's passive corner only where the MOS and passive corners move together. A map of lna_ac over the 36 combinations of process, supply, temperature and passives gave 8 points under 30 dB.
     - major
     - The trim is removed and the resonators' motional inductance is set again for the loaded peaks at 2.41 and 2.47 GHz at tt, so the tank's centre follows the passive corner alone. With R5.7 every point of the map holds at least 32.16 dB by lna_ac, and rf_ch1 gives 32.36 dB at ss_cold. The LO state of the .ac does not explain the old disagreement (within 0.09 dB over three LO states), and the remaining 0.67 dB between lna_ac and rf_ch1 at tt is not explained, so the aim is judged on rf_ch1 (design note on the crossing rejection, attempt 1). The wcs corners lose about 2.6 dB of gain with the trim.
     - rejection_ch1 at every corner, rejection_ch1_hot (rf_ch1 at ss_cold and 70 C, the map's worst point), ``make record-map``, ``make record-crossings``
   * - R4.5
     - The noise estimate froze the LO with LOP high and LON low, so the whole mixer tail flowed into one load and every IF stage limited. The post-mixer density at 30 MHz read 68 nV/sqrt(Hz) against 1.70 uV/sqrt(Hz) with the chain balanced, and the estimate read 14.62 dB at tt. The model would have inherited it.
     - major
     - Every .ac and .noise that the noise estimate or the model reads holds both LO pins high, each switch carrying half the tail as on average under a running LO, prints the chain's differential DC at the detector input and fails above 10 mV. The estimate now reads 18.64 dB at tt (CI run of revision ec71b3b). The model adds the transconductor's noise, which the balanced chain takes as common mode (design note on the balanced noise chain).
     - noise_figure (noise bench, tt), model_chain_gain and model_gain (ber and model benches, every corner), unit tests of the balance check. The .ac that starts each gain transient's resonator (rf_ch1, rf_ch2 and the model's transient of the analog top, every corner) runs with the LO pins at their common level and makes the same check.
   * - R4.6
     - A channel change threw the new tank: XCK lifted CASC only to 0.45 VDD at tt, VCASC dipped by about 140 mV, and lna_change read the tank through 1 kOhm into 10 pF, which loaded it.
     - major
     - Every node that lna_change filters is read through a controlled-source copy, and the bench prints the tank's, MIXIN's and VCASC's largest excursions. Through the copy the old circuit gave 372 mV, 44 mV and 135 mV at ss_cold. XCK is sized from the charge balance with the voltage left across it (545 fF, right at tt) and the ACT driver is four times wider, so ACT leads XSC. The excursions are now 7.6, 1.1 and 4.0 mV at tt and 24.1, 5.9 and 55.9 mV at ss_cold; no single capacitor driven from a VDD swing fits every supply, so ss_cold keeps some dip and ff_hot a small overshoot.
     - channel_change_settle and channel_change_settle_mismatch (lna_change, ten samples at tt and ss_cold, excursions printed)
   * - R4.7
     - One finger of the input device sank the load replica, so VREP moved 17 mV a sigma and a new load started about 14 % off, settling with R_B C_B. lna_ready and the change rows drew no mismatch.
     - major
     - XBY shorts R_B while the channel is idle, while PRE is high and for about 0.4 us after every enable, so a new load starts from its own diode level whatever VREP's error. The replica has four fingers, so it moves the idle gates' 29 pF from their diode level to VREP in time after PRE falls (with one finger that took 2 to 3 us in some samples) (design note on the load precharge).
     - lna_ready_mismatch and channel_change_settle_mismatch (ten samples at tt and ss_cold)
   * - R4.8
     - No row showed the mixer gm loop's stability, although it once oscillated. The mixer's replica switch finger was 1 um against 5 um switch fingers, XBY's comment gave 2 kOhm, and the review table's rows 2, 5 and 7 described the first cut.
     - moderate
     - bench mixer_loop steps 0.1 uA into MIXIN and reads the overshoot of the closure's mirror gate: 21.6, 14.4 and 33.8 % at tt, ss_cold and ff_hot, against the row's 15 %, so mixer_loop_stability is listed. A compensated closure with a one-finger 5 um replica switch gave 8.5, 7.8 and 10.9 % but was taken out with the mixer's first gm attempt (R4.9). XBY's comment gives 4.4 kOhm at tt and 5.7 kOhm at ss_cold from lna_ac. Rows 2, 5 and 7 were rewritten in the previous revision.
     - mixer_loop_stability at every corner (listed)
   * - R4.9
     - The constant-gm loops took their replicas from single small fingers. Over ten samples at ss_cold lna_ac gave an LNA current of 45 to 128 uA, a gain of 1.70 to 9.54 dB (sigma 2.4 dB), channel 1 rejection of 25.9 to 31.6 dB and a mixer gm of 0.35 to 0.57 mS.
     - blocking
     - The LNA loop's XLB has twelve fingers and XLA 32 at a sixth of its current, 53 uA for the loop against 7.6 uA, which passes the bias block's planned 20 uA on purpose. The gain sigma is 0.6 dB and every sample lies within 1.5 dB at tt and ss_cold (design note on the LNA bias over mismatch). The mixer's gm leaves 10 % in 8 of ten samples at tt and at ss_cold. Five separate diode fingers and a larger loop drop halved the spread (6 and 7 outside), because the loop copies a gate voltage onto xgm and xgm's own length and threshold offsets already give 7.2 %, but that change was taken out again when the model's detector block deck found no operating point at ss_cold with it. A forced tail current, tried on a copy, left 2 and 3 outside, from the constant-gm core's own 11 % spread (design notes on the mixer gm over mismatch, attempts 1 and 2). The mixer rows stay listed.
     - lna_gain_mismatch_tt, lna_gain_mismatch_ss, rejection_ch1_mismatch, tank1_q_mismatch, tank2_q_mismatch, mixer_gm_mismatch_tt and mixer_gm_mismatch_ss (lna_ac, ten samples), lna_ac_operating_point
   * - R5.7
     - The idle LNA cell passed the neighbour around the selected tank: channel 1 rejection at 2.47 GHz was 31.82 dB at MIXIN against 33.95 dB at TANK1 at tt, because the biased idle input device coupled its gate signal into X, the idle tank and the idle coupling capacitor.
     - major
     - XSX grounds X while the channel is idle. The input device keeps its bias, so no gate is recharged at a channel change. The loss between TANK1 and MIXIN is 0.35, 0.50 and 0.28 dB at tt, ss_cold and ff_hot and at most 0.52 dB over the map (design note on the idle cell's path).
     - lna_ac prints rej1_tank_db and rej1_loss_db at every corner, ``make record-map``
   * - R5.8
     - The datasheet's tables were of an earlier revision, and it omitted the gain below 45 dB on some dies and DET_REF's mismatch against DET_OUT.
     - minor
     - Tables renewed from the closing CI run. Both caveats stated.
     - ``make datasheet``
