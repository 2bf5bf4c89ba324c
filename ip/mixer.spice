.subckt mixer VDD VSS MIXIN LOP LON EN LDP LDN IFP IFN

* CONSTANT-GM LOOP
* The bias diode is five separate fingers of xgm (xbd1 to xbd5) under one replica switch finger with its
* gate at VDD, so its drain sits at the tail voltage of an on switch. That tail lies above VGS and moves with
* VDD, so no follower can close the diode. A PMOS stage on bd1 and an NMOS mirror close it with gain instead.
* The fingers are separate instances, because the kit draws one length offset for all the copies of an
* instance. At tt the gm of xgm moves by 1.4 % a mV of gate voltage, so the threshold offset of one finger
* (about 11 mV) would move it by about 15 %.
xbd1 rt1 vgm VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger of xgm, 2.38 uA at tt; five fingers cut the spread of one by the square root of five
xbd2 rt1 vgm VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xbd1
xbd3 rt1 vgm VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xbd1
xbd4 rt1 vgm VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xbd1
xbd5 rt1 vgm VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xbd1; five fingers are all the loop current that the 40 uA plan leaves
xbs1 bd1 VDD rt1 VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one 5 um switch finger at an on switch's current density (11.9 uA at tt); rt1 678 mV, the running-LO average tail 675 mV
xbk1 rt2 vgm bn VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger of xgm at 0.20 uA at tt, a twelfth of the density of xbd1
xbk2 rt2 vgm bn VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xbk1
xbk3 rt2 vgm bn VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xbk1
xbk4 rt2 vgm bn VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xbk1
xbk5 rt2 vgm bn VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xbk1
xbk6 rt2 vgm bn VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xbk1; a density ratio of 12 keeps the corner spread of gm within today's
xbs2 pg VDD rt2 VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ copy of xbs1 at a tenth of its current: lifts rt2 to 743 mV at tt, so xbk sees 650 mV of drain voltage against 678 mV for xbd; in triode at 50 mV, it follows pg
xrb bn VSS VSS rppd w=1u l=299u b=0 $ about 77 kOhm; 93 mV of loop drop at tt instead of 54 mV, so a finger's offset moves the loop less
xbpd pg pg VDD VDD sg13_lv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two fingers at 1.2 uA at tt, long for matching
xbpm bd1 pg VDD VDD sg13_lv_pmos w=2u l=1u m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twenty fingers of xbpd, ten times the branch current of xbk

* DIODE CLOSURE
* bd1 is the dominant pole. Five diode fingers raise the closure's gain (56 dB at DC at tt, against 47 dB
* in the first cut, with the loop broken at the gate of xpq), and with the first cut's 55 fF on bd1 the loop
* oscillated. bd1 therefore carries a larger capacitor, and a resistor in series with it adds a zero that
* restores the phase margin before the poles of q and vgm (bench mixer_loop).
xcq bd1 cz cap_cmim w=26u l=26u $ about 1.0 pF, the dominant pole of the closure
xrz cz VDD VSS rppd w=1u l=40u b=0 $ about 10.3 kOhm, zero of the closure; overshoot 8.5 % at tt, 10.9 % at ff_hot in mixer_loop
xpq q bd1 VDD VDD sg13_lv_pmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ wide, so bd1 sits at 891 mV at tt and xbs1 keeps 78 mV over its saturation voltage
xqd q q VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, 0.35 uA at tt
xqm vgm q VSS VSS sg13_lv_nmos w=1u l=1u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two copies of xqd, 0.81 uA at tt, so the stage xpq costs half the current that it steers
xpv vgm pg VDD VDD sg13_lv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two fingers of xbpd, 1.24 uA at tt into vgm
xdd vgm vgm VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ narrow, 0.43 uA at tt, holds vgm at a low impedance and leaves xqm 0.81 uA

* START-UP AND ENABLE
xrsu EN su VSS rhigh w=0.5u l=1000u b=0 $ about 3 MOhm, 0.4 uA while running
xmsk su vgm VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger overpowers xrsu
xmsu pg su vgm VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start-up kick
xmoff pg EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the loop off
xmoffq bd1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns xpq off, which would otherwise conduct from a discharged bd1

* TRANSCONDUCTOR
xgm tail MIXIN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=10 as=2.04p ad=1.7p ps=16.1u pd=13.4u $ ten fingers like those of the bias diode
xrg vgm MIXIN VSS rhigh w=0.5u l=9.2u b=0 $ about 30 kOhm, far above the 0.5 kOhm of the gate node at 2.4 GHz, and low enough that a step on a tank reaches MIXIN only for about 5 ns

* SWITCHING PAIR
xswp LDP LOP tail VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=1.7p ps=15.4u pd=10.7u $ gate area for a small static-LO offset
xswn LDN LON tail VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=1.7p ps=15.4u pd=10.7u

* LOADS, FIRST POLE
xrlp VDD LDP VSS rppd w=1u l=83u b=0 $ about 21.5 kOhm, the same rppd as xrb, so gm times the load holds
xrln VDD LDN VSS rppd w=1u l=83u b=0
xc1p LDP VSS cap_cmim w=5u l=5u $ sets the LO residue at the loads, first pole near 70 MHz
xc1n LDN VSS cap_cmim w=5u l=5u

* SECOND POLE
xr2p LDP IFP VSS rppd w=1u l=56u b=0 $ about 15 kOhm
xr2n LDN IFN VSS rppd w=1u l=56u b=0
xc2p IFP VSS cap_cmim w=7.5u l=7.5u $ second pole near 105 MHz with the IF gate, for the LO residue
xc2n IFN VSS cap_cmim w=7.5u l=7.5u

* WIRE ESTIMATES
cwtail tail VSS 5f
cwldp LDP VSS 10f
cwldn LDN VSS 10f
cwifp IFP VSS 5f
cwifn IFN VSS 5f
cwlop LOP VSS 10f
cwlon LON VSS 10f
cwvgm vgm VSS 5f
cwpg pg VSS 5f
.ends mixer
