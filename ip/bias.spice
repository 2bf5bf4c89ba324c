.subckt bias VDD VSS BIAS_EN VBN VG_LNA VCASC VREP PRE

* BETA MULTIPLIER
* Both NMOS run near weak inversion, so gm times an rppd load holds over corners.
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the unit sink, 4.2 uA at tt as a diode; the sinks, at higher drain voltages, carry more
XMN2 PG VBN NR VSS sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ four units at half the current
XRBM NR VSS VSS rppd w=1u l=222u b=0 $ 57k, sets 4.2 uA in XMN1 at tt
XMPA PG PG VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.1 uA at tt
XMPB VBN PG VDD VDD sg13_lv_pmos w=2u l=1u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ 4.2 uA at tt

* LNA CONSTANT-GM LOOP
* XLB and XLA are fingers of the LNA input device, each under a finger of its cascode, so they sit at the
* LNA's own drain voltage. The loop sets gm of one finger to about 1/R_L, and VG_LNA gives the
* 29-finger input device 29 times that.
XLB XB VG_LNA VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one finger of the LNA input device, 3.8 uA
XLA XA VG_LNA SA VSS sg13_lv_nmos w=4.8u l=0.2u ng=4 as=0.816p ad=0.816p ps=6.16u pd=6.16u $ four fingers, K = 4
XRL SA VSS VSS rppd w=1u l=57u b=0 $ 15k, gm of the LNA 1.9 mS at tt
XCB VG_LNA VCASC XB VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ cascode finger; at 0.8 um XB matches the LNA's drain within 10 mV
XCA DA VCASC XA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ copy of XCB
XPA DA DA VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for a small supply sensitivity
XPB VG_LNA DA VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of XPA, equal branch currents

* LNA LOOP START-UP
* The loop has a zero-current state of its own. XSUL feeds VG_LNA from BIAS_EN until XPS, a copy of the
* loop current, lifts DET over the PMOS threshold (about 0.9 uA in the 1 MOhm resistor).
XPS DET DA VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of the loop current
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
* One twenty-ninth of an LNA load with its source switch, sunk by one finger of the input device under a
* cascode finger, so VREP follows the selected tank's DC level over corners.
XMSR SR VSS VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one finger of the load switch
XMPR VREP VREP SR VDD sg13_lv_pmos w=0.76u l=0.5u ng=1 as=0.258p ad=0.258p ps=2.2u pd=2.2u $ one finger of the load
XCR VREP VCASC XR VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ cascode finger, as above XLB
XLR XR VG_LNA VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one finger of the input device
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
