.subckt bias VDD VSS BIAS_EN VBN VG_LNA VCASC VREP PRE

* BETA MULTIPLIER
* Both NMOS run near weak inversion, so gm times an rppd load holds over corners.
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the unit sink, 4.2 uA at tt as a diode; the sinks, at higher drain voltages, carry more
XMN2 PG VBN NR VSS sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ four units at half the current
XRBM NR VSS VSS rppd w=1u l=222u b=0 $ 57k, sets 4.2 uA in XMN1 at tt
XMPA PG PG VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.1 uA at tt
XMPB VBN PG VDD VDD sg13_lv_pmos w=2u l=1u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ 4.2 uA at tt

* LNA CONSTANT-GM LOOP
* XLB and XLA are fingers of the LNA input device, each under fingers of its cascode, so they sit near the
* LNA's own drain voltage. XLB runs at the input device's current density, so VG_LNA gives the 29-finger
* input device 29/12 of XLB's current. XLB's threshold mismatch reaches the LNA current twice, through the
* loop and through that copy, so XLB has twelve fingers: with one finger the LNA current spread by 30 %
* (sigma) over mismatch at ss_cold and its gain by 2.4 dB, with twelve by 6 % and 0.64 dB (lna_ac, ten
* samples at tt and at ss_cold). That costs 45 uA here, 54 uW at tt, against a receiver power of about
* 0.38 mW and the 0.6 mW limit.
XLB XB VG_LNA VSS VSS sg13_lv_nmos w=14.4u l=0.2u ng=12 as=2.45p ad=2.45p ps=18.4u pd=18.4u $ twelve fingers of the LNA input device, 45.4 uA at tt
XLA XA VG_LNA SA VSS sg13_lv_nmos w=38.4u l=0.2u ng=32 as=6.53p ad=6.53p ps=49.2u pd=49.2u $ 32 fingers at a sixth of XLB's current, 16 times less dense, so the loop drop is about 0.1 V
XRL SA VSS VSS rppd w=1u l=53u b=0 $ 14k, 104 mV at tt, sets gm of the LNA to 1.90 mS at tt
XCB VG_LNA VCASC XB VSS sg13_lv_nmos w=9.6u l=0.13u ng=12 as=1.63p ad=1.63p ps=13.7u pd=13.7u $ one cascode finger for each XLB finger, XB 220 mV against the LNA's 213 mV at tt
XCA DA VCASC XA VSS sg13_lv_nmos w=6.4u l=0.13u ng=8 as=1.09p ad=1.09p ps=9.12u pd=9.12u $ wide, so XA sits 41 mV above XLA's saturation edge at ss_cold
XPA DA DA VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for a small supply sensitivity
XPB VG_LNA DA VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ six copies of XPA, XLB's branch carries six times XLA's

* LNA LOOP START-UP
* The loop has a zero-current state of its own. XSUL feeds VG_LNA from BIAS_EN until XPS, a copy of the
* loop current, lifts DET over the PMOS threshold (about 0.9 uA in the 1 MOhm resistor).
XPS DET DA VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of XLA's current
XRDET DET VSS VSS rhigh w=0.5u l=368u b=0 $ 1M
XSUL VG_LNA DET BIAS_EN VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so VG_LNA does not run far past its level
XMOFFL DA BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the loop off
XMDL VG_LNA ENBB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties VG_LNA while disabled

* CASCODE GATE
* Fed from the reference rather than from the LNA loop, so the loop's cascodes are biased before it starts.
* VCASC is one cascode finger above an rppd drop, which puts the input device's drain near 0.18 V.
XPC VCASC PG VDD VDD sg13_lv_pmos w=2u l=1u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ 4.1 uA at tt
XMC VCASC VCASC SC VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ cascode finger as a diode
XRX SC VSS VSS rppd w=1u l=230u b=0 $ 60k
XCVC VCASC VSS cap_cmim w=14u l=14u $ 294f, absorbs the charge of a cascode gate at a channel change

* LOAD REPLICA
* Eight twenty-ninths of an LNA load with its source switch, sunk by eight fingers of the input device under
* cascode fingers, so VREP follows the selected tank's DC level over corners. VREP holds the idle tanks and,
* through XBY, the idle load gates with their 29 pF each: after PRE falls the replica must move the idle gate
* from its diode level to VREP. With one finger that took 2 to 3 us in some mismatch samples, with four up to
* 1.59 us at ss_cold (lna_start, ten samples), so the replica has eight. A new load starts from its own level
* whatever VREP's error, because every LNA diode-connects its load for about 0.4 us after an enable.
XMSR SR VSS VDD VDD sg13_lv_pmos w=6.4u l=0.13u ng=8 as=1.22p ad=1.09p ps=9.88u pd=8.64u $ eight fingers of the load switch
XMPR VREP VREP SR VDD sg13_lv_pmos w=6.08u l=0.5u ng=8 as=1.16p ad=1.03p ps=9.48u pd=8.32u $ eight fingers of the load
XCR VREP VCASC XR VSS sg13_lv_nmos w=6.4u l=0.13u ng=8 as=1.22p ad=1.09p ps=9.88u pd=8.64u $ eight cascode fingers, as above XLB
XLR XR VG_LNA VSS VSS sg13_lv_nmos w=9.6u l=0.2u ng=8 as=1.84p ad=1.63p ps=13.7u pd=11.6u $ eight fingers of the input device, 30 uA at tt
XCREP VREP VDD cap_cmim w=30u l=30u $ 1.35p, idle tanks see RF ground through the idle switch

* REFERENCE START-UP AND ENABLE
XRSU BIAS_EN SU VSS rhigh w=0.5u l=1000u b=0 $ 3M, 0.4 uA while running
XMSK SU VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit overpowers XRSU
XMSU PG SU VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start-up kick
XMOFF PG BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the mirrors off

* PRECHARGE PULSE
* PRE is high from BIAS_EN until a reference current has charged XCD to the inverter threshold, about
* 0.5 us after the reference starts. The LNAs diode-connect their loads while it is high.
XIB ENBB BIAS_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XIBP ENBB BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, same as XIB
XPT DL PG VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 1.25 uA from the reference
XNT DL ENBB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties the timer while disabled
XCD DL VSS cap_cmim w=26u l=26u $ 1.0p
XID1 DLB DL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, slow input edge only
XIP1 DLB DL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, same as XID1
XNA1 PREB BIAS_EN NM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum NAND of BIAS_EN and DLB
XNA2 NM DLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, series with XNA1
XPA1 PREB BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum NAND pull-up
XPA2 PREB DLB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum NAND pull-up
XIN2 PRE PREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum output inverter
XIP2 PRE PREB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two gate lines

* WIRE ESTIMATES
CWBN VBN VSS 20f
CWPG PG VSS 5f
CWVR VREP VSS 10f
CWVL VG_LNA VSS 10f
CWVC VCASC VSS 10f
CWPR PRE VSS 15f

.ends bias
