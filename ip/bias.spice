.subckt bias VDD VSS BIAS_EN VBN VG_LNA VG_MIX VREP

* BETA MULTIPLIER
* Both NMOS run near weak inversion, so gm times an rppd load holds over corners.
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the unit sink, 5 uA
XMN2 PG VBN NR VSS sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ four units at half the current
XRBM NR VSS VSS rppd w=1u l=222u b=0 $ 57k, sets 5 uA in XMN1 at tt
XMPA PG PG VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.5 uA
XMPB VBN PG VDD VDD sg13_lv_pmos w=2u l=1u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ 5 uA

* OUTPUT BRANCHES
XMPM VG_MIX PG VDD VDD sg13_lv_pmos w=1.78u l=1u ng=1 as=0.605p ad=0.605p ps=4.24u pd=4.24u $ 4 uA
XMNM VG_MIX VG_MIX VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one tenth of the mixer transconductor
XMPL VG_LNA PG VDD VDD sg13_lv_pmos w=2.1u l=1u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u $ about 4.7 uA, scaled from XMPM
XMNL VG_LNA VG_LNA VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one finger of the LNA input device

* LOAD REPLICA
* One fortieth of an LNA load with its source switch, sunk by a trimmed sink on VBN. It is kept out of the
* core loop because an idle tank and its C_B hang on VREP and would otherwise disturb the reference.
XMSR SR VSS VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one finger of the load switch
XMPR VREP VREP SR VDD sg13_lv_pmos w=0.55u l=0.5u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u $ one finger of the load
XMNR VREP VBN VSS VSS sg13_lv_nmos w=2.33u l=1u ng=1 as=0.79p ad=0.79p ps=5.34u pd=5.34u $ trimmed to the load current at tt
XCREP VREP VDD cap_cmim w=50u l=50u $ 3.75p, idle tanks see RF ground

* START-UP AND ENABLE
XRSU BIAS_EN SU VSS rhigh w=0.5u l=1000u b=0 $ 3M, 0.4 uA while running
XMSK SU VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit overpowers XRSU
XMSU PG SU VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start-up kick
XMOFF PG BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the mirrors off

* WIRE ESTIMATES
CWBN VBN VSS 20f
CWPG PG VSS 5f
CWVR VREP VSS 10f
CWVL VG_LNA VSS 10f
CWVM VG_MIX VSS 10f

.ends bias
