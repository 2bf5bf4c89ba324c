.subckt lna VDD VSS RFIN TANK OUT EN VG_LNA VREP VBN
* VBN is not used by this channel.

* ENABLE INVERTER
XMIN ENI EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, drives only RC loads
XMIP ENI EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced rise and fall
XREN ENI ENB VSS rhigh w=0.5u l=34u b=0 $ 110k, with XCEN matches the cascode gate ramp
XCEN ENB VSS cap_cmim w=10u l=10u $ 150f, holds switch gates quiet at RF

* INPUT DEVICE
* The gate stays at VG_LNA while idle, because the cascode and the load switch already cut the path.
XCIN RFIN GATE cap_cmim w=25u l=25u $ 940f, ten times the gate
XRG VG_LNA GATE VSS rhigh w=0.5u l=34u b=0 $ 110k, far above the gate reactance
XM1 X GATE VSS VSS sg13_lv_nmos w=34.8u l=0.2u ng=29 as=11.83p ad=11.83p ps=70.28u pd=70.28u $ 29 fingers of the bias diode, 100 uA at gm/Id near 17

* CASCODE AND Q CELL
* CQ feeds the tank into the cascode source, so the cascode adds a negative conductance while it conducts.
* Idle, the cascode is off and so is the cell.
XM2 TANK CASC X VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ small source capacitance for the Q cell tap
XCQ TANK X cap_cmim w=12u l=12u $ 216f, tap about 4:1 with CX
XCX X VSS cap_cmim w=6u l=6u $ 54f, keeps the cell negative against the drain conductance of XM1
XRC1 EN CASC VSS rhigh w=0.5u l=25u b=0 $ 75k
XRC2 CASC VSS VSS rhigh w=0.5u l=60u b=0 $ 175k, cascode gate at 0.7 VDD
XCC CASC VSS cap_cmim w=14u l=14u $ 294f, RF ground with a 15 ns ramp

* SELF-BIASED LOAD
* Diode-connected at DC through R_B and held at RF by C_B, after "Multi-Channel Ultra-Low-Power Receiver
* Architecture for Body Area Networks", section 4.1.4.
XMSW SRC ENB VDD VDD sg13_lv_pmos w=32u l=0.13u ng=40 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ about 2 mV drop at 100 uA
XMP TANK LG SRC VDD sg13_lv_pmos w=22u l=0.5u ng=40 as=7.48p ad=7.48p ps=44.68u pd=44.68u $ VSG near 0.6 V, low gm for the load loop
XRB TANK LG VSS rhigh w=0.5u l=34u b=0 $ 110k, small loss on the tank
XCB LG VDD cap_cmim w=140u l=140u $ 29p, R_B C_B = 3.2 us dominant pole

* IDLE SWITCH
* In parallel with the FBAR. It also holds C_B at VREP through R_B while idle.
XMID TANK ENB VREP VSS sg13_lv_nmos w=30u l=0.13u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ about 100 ohm at 0.6 V of gate drive

* OUTPUT COUPLING
XCO TANK OUT cap_cmim w=5.8u l=5.8u $ 50f

* WIRE ESTIMATES
CWT TANK VSS 5f
CWG GATE VSS 3f
CWX X VSS 2f

.ends lna
