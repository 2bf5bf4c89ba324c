.subckt lna VDD VSS RFIN TANK OUT EN VG_LNA VREP VBN

* ENABLE INVERTER
XMIN ENI EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP ENI EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XREN ENI ENB VSS rhigh w=0.5u l=34u b=0
XCEN ENB VSS cap_cmim w=10u l=10u

* INPUT DEVICE
* The gate stays at VG_LNA while idle, because the cascode and the load switch already cut the path.
XCIN RFIN GATE cap_cmim w=25u l=25u
XRG VG_LNA GATE VSS rhigh w=0.5u l=34u b=0
XM1 X GATE VSS VSS sg13_lv_nmos w=34.8u l=0.2u ng=29 as=11.83p ad=11.83p ps=70.28u pd=70.28u

* CASCODE AND Q CELL
* CQ feeds the tank into the cascode source, so the cascode adds a negative conductance while it conducts.
XM2 TANK CASC X VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCQ TANK X cap_cmim w=12u l=12u
XCX X VSS cap_cmim w=6u l=6u
XRC1 EN CASC VSS rhigh w=0.5u l=25u b=0
XRC2 CASC VSS VSS rhigh w=0.5u l=60u b=0
XCC CASC VSS cap_cmim w=14u l=14u

* SELF-BIASED LOAD
XMSW SRC ENB VDD VDD sg13_lv_pmos w=32u l=0.13u ng=40 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMP TANK LG SRC VDD sg13_lv_pmos w=22u l=0.5u ng=40 as=7.48p ad=7.48p ps=44.68u pd=44.68u
XRB TANK LG VSS rhigh w=0.5u l=34u b=0
XCB LG VDD cap_cmim w=140u l=140u

* IDLE SWITCH
XMID TANK ENB VREP VSS sg13_lv_nmos w=30u l=0.13u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u

* OUTPUT COUPLING
XCO TANK OUT cap_cmim w=5.8u l=5.8u

* WIRE ESTIMATES
CWT TANK VSS 5f
CWG GATE VSS 3f
CWX X VSS 2f

.ends lna
