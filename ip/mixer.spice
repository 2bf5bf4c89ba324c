.subckt mixer VDD VSS MIXIN LOP LON EN LDP LDN IFP IFN

* CONSTANT-GM LOOP
* The bias diode xbd is one finger of xgm under a replica switch finger with its gate at VDD, so its drain
* sits at the tail voltage of an on switch. That tail lies above VGS and moves with VDD, so no follower
* can close the diode. A PMOS stage on bd1 and an NMOS mirror close it with gain instead.
xbd rt1 vgm VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger of xgm
xbs1 bd1 VDD rt1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger of the switches at their on current density
xbk rt2 vgm bn VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ four fingers of xgm
xbs2 pg VDD rt2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds xbk at the drain voltage of xbd
xrb bn VSS VSS rppd w=1u l=90u b=0 $ about 23 kOhm, sets gm of xbd near 1/R
xbpd pg pg VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ wide, so that pg stays above the replica tail
xbpm bd1 pg VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ copy of xbpd, equal branch currents

* DIODE CLOSURE
xcq bd1 VDD cap_cmim w=6u l=6u $ about 55 fF, a larger one lets the loop ring
xpq q bd1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ same as xbpd, so bd1 settles near pg
xqd q q VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for matching at about 1.7 uA
xqm vgm q VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xqd
xpv vgm pg VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ one and a half loop currents
xdd vgm vgm VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds vgm at a low impedance

* START-UP AND ENABLE
xrsu EN su VSS rhigh w=0.5u l=1000u b=0 $ about 3 MOhm, 0.4 uA while running
xmsk su vgm VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger overpowers xrsu
xmsu pg su vgm VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start-up kick
xmoff pg EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the loop off
xmoffq bd1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns xpq off, which would otherwise conduct from a discharged bd1

* TRANSCONDUCTOR
xgm tail MIXIN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=10 as=2.04p ad=1.7p ps=16.1u pd=13.4u $ ten fingers of the bias diode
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
