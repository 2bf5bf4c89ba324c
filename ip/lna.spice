.subckt lna VDD VSS RFIN TANK OUT EN PRE VG_LNA VCASC VREP

* ENABLE
* The channel is active while EN or the precharge pulse is high. ENI drives the load switch and the
* cascode gate directly, so both currents stop within a nanosecond of each other, and the idle switch
* follows through XREN XCEN once the tank no longer moves.
XNN1 ENI EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR of EN and PRE
XNN2 ENI PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, parallel with XNN1
XNP1 NP EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the width
XNP2 ENI PRE NP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as XNP1
XREN ENI ENB VSS rhigh w=0.5u l=34u b=0 $ 110k
XCEN ENB VSS cap_cmim w=10u l=10u $ 150f, 16 ns, and holds the idle switch gate quiet at RF

* INPUT DEVICE
XCIN RFIN GATE cap_cmim w=25u l=25u $ 940f, ten times the gate
XRG VG_LNA GATE VSS rhigh w=0.5u l=7.4u b=0 $ 20k, gate settles in 25 ns at start-up and adds under 1 % of the source noise
XM1 X GATE VSS VSS sg13_lv_nmos w=34.8u l=0.2u ng=29 as=6.12p ad=5.71p ps=37.5u pd=35.1u $ 29 fingers of the bias loop's XLB, 110 uA at tt

* CASCODE AND Q CELL
* CQ feeds the tank into the cascode source, so the cascode adds a negative conductance while it conducts.
* The MIM ratio CQ:CX sets the cell, and it is off whenever the cascode is off.
XM2 TANK CASC X VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=1.7p ps=15.4u pd=10.7u $ two fingers share the drain on TANK
XCQ TANK X cap_cmim w=12u l=12u $ 216f
XCX X VSS cap_cmim w=6u l=6u $ 54f, keeps the cell negative against the drain conductance of XM1
XSC CASC ENI VCASC VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes VCASC while active
XPD CASC ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascode off while idle
XCC CASC VSS cap_cmim w=14u l=14u $ 294f, RF ground for the cascode gate

* CASCODE GATE CHARGE
* At an enable XSC alone would take the charge of XCC from the 294 fF on VCASC, which halves VCASC for
* about 0.1 us and throws the new tank to 0.9 V. XCK brings nearly that charge from the enable edge
* instead (ACT swings VDD, CASC rises to 0.6 to 0.7 VDD), and removes it again at a disable.
XAN ACT ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XAP ACT ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice XAN for a balanced edge into XCK
XCK ACT CASC cap_cmim w=12u l=12u $ 216f, XCC times VCASC over VDD at ss_cold; more charge only lifts X for a moment

* SELF-BIASED LOAD
* Diode-connected at DC through R_B and held at RF by C_B, after "Multi-Channel Ultra-Low-Power Receiver
* Architecture for Body Area Networks", section 4.1.4. XBY shorts R_B while PRE is high, so the load is a
* plain diode and C_B reaches its level in about 0.2 us instead of R_B C_B = 3.2 us.
XMSW SRC ENI VDD VDD sg13_lv_pmos w=23.2u l=0.13u ng=29 as=4.19p ad=3.94p ps=26.2u pd=24.4u $ 29 fingers of the replica's XMSR, about 3 mV drop
XMP TANK LG SRC VDD sg13_lv_pmos w=22.04u l=0.5u ng=29 as=3.99p ad=3.75p ps=25.3u pd=23.7u $ 29 fingers of the replica's XMPR, VSG near 0.6 V
XRB TANK LG VSS rhigh w=0.5u l=34u b=0 $ 110k, small loss on the tank
XCB LG VDD cap_cmim w=140u l=140u $ 29p, R_B C_B = 3.2 us dominant pole
XBY TANK PRE LG VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 2k at 0.6 V of gate drive

* TANK CAPACITANCE TRIM
* The MIM capacitors seen from TANK move by 10 % with the kit's passive corners. This gate capacitance is
* near its threshold at the tank's DC level, so it loses capacitance where the MIM gains it (slow, cold,
* low supply) and gains it at fast, hot, high supply. It cuts the spread from 18 fF to about 6 fF.
XVC VSS TANK VSS VSS sg13_lv_nmos w=16u l=0.2u ng=8 as=2.72p ad=1.36p ps=19.4u pd=10.7u $ 2 um fingers, low channel resistance

* IDLE SWITCH
* In parallel with the FBAR. It shorts the idle tank to VREP, which also holds C_B there through R_B.
* A weaker switch lets the idle FBAR ring at its own parallel resonance and costs channel 1 its rejection.
XMID TANK ENB VREP VSS sg13_lv_nmos w=30u l=0.13u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ about 100 ohm

* OUTPUT COUPLING
XCO TANK OUT cap_cmim w=5.8u l=5.8u $ 50f

* WIRE ESTIMATES
CWT TANK VSS 5f
CWG GATE VSS 3f
CWX X VSS 2f

.ends lna
