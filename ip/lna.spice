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
XM1 X GATE VSS VSS sg13_lv_nmos w=34.8u l=0.2u ng=29 as=6.12p ad=5.71p ps=37.5u pd=35.1u $ 29 fingers like those of the bias loop's XLB, 109 uA at tt (lna_ac)

* CASCODE AND Q CELL
* CQ feeds the tank into the cascode source, so the cascode adds a negative conductance while it conducts.
* The MIM ratio CQ:CX sets the cell, and it is off whenever the cascode is off.
XM2 TANK CASC X VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=1.7p ps=15.4u pd=10.7u $ two fingers share the drain on TANK
XCQ TANK X cap_cmim w=12u l=12u $ 216f
XCX X VSS cap_cmim w=6u l=6u $ 54f, keeps the cell negative against the drain conductance of XM1
XSC CASC ENI VCASC VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes VCASC while active
XPD CASC ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascode off while idle
XCC CASC VSS cap_cmim w=14u l=14u $ 294f, RF ground for the cascode gate

* IDLE DRAIN CLAMP
* The idle input device keeps its bias, so its gate is ready at the next enable, but its gate signal must
* not reach X, the idle tank and through its coupling capacitor the mixer input. XSX grounds X while
* idle. Without it channel 1's rejection was 2.1 dB lower at MIXIN than at TANK1 at tt, with it 0.35 dB
* (0.50 dB at ss_cold, lna_ac).
XSX X ENI VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.8p ad=4.56p ps=37.4u pd=26.3u $ six 4 um fingers; four left 0.62 dB at ss_cold, and the two more moved the tank 0.1 MHz down, which the resonator's centre takes up

* CASCODE GATE CHARGE
* At an enable XSC alone would take the charge of XCC from the 294 fF on VCASC. XCK brings that charge from
* the enable edge instead and removes it again at a disable. CASC lands on VCASC when C_K (VDD - VCASC)
* equals (C_CC + C_G) VCASC, and VDD - VCASC is 0.29 V at ss_cold but 0.56 V at ff_hot, so no one size fits
* every corner. XCK is sized for tt, and XSC makes up the shortfall at ss_cold and takes back the excess
* at ff_hot, which moves VCASC by about 60 mV either way.
* XSC conducts as soon as ENI falls, so ACT must rise within a nanosecond or VCASC feeds CASC first.
XAN ACT ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XAP ACT ENI VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ at 1 um VCASC lost 58 mV to XSC before ACT rose, at 4 um 17 mV (tt)
XCK ACT CASC cap_cmim w=19u l=19u $ 545f, alone lifts CASC to 0.766 V against a VCASC of 0.772 V at tt (0.690 against 0.793 V at ss_cold, 0.841 against 0.758 V at ff_hot)

* SELF-BIASED LOAD
* Diode-connected at DC through R_B and held at RF by C_B, after "Multi-Channel Ultra-Low-Power Receiver
* Architecture for Body Area Networks", section 4.1.4. XBY shorts R_B while the channel is idle, while PRE is
* high and for about 0.4 us after each enable, so C_B follows the idle tank at VREP and then reaches the
* load's own diode level in that time instead of R_B C_B = 3.2 us. A new load then starts from its own level
* whatever the replica's mismatch.
XMSW SRC ENI VDD VDD sg13_lv_pmos w=23.2u l=0.13u ng=29 as=4.19p ad=3.94p ps=26.2u pd=24.4u $ 29 fingers of the replica's XMSR, about 3 mV drop
XMP TANK LG SRC VDD sg13_lv_pmos w=22.04u l=0.5u ng=29 as=3.99p ad=3.75p ps=25.3u pd=23.7u $ 29 fingers of the replica's XMPR, VSG near 0.6 V
XRB TANK LG VSS rhigh w=0.5u l=34u b=0 $ 110k, small loss on the tank
XCB LG VDD cap_cmim w=140u l=140u $ 29p, R_B C_B = 3.2 us dominant pole
XBY TANK SHORT LG VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4.4k at tt, 5.7k at ss_cold (lna_ac, idle channel), C_B follows in 0.15 to 0.2 us

* LOAD PRECHARGE TIMER
* SHORT = NAND(ACT, DONE, not PRE). DONE follows ACT through 1 MOhm into XCT and is emptied at once when the
* channel goes idle, so every enable gets the full precharge.
XRT ACT DONE VSS rhigh w=0.5u l=368u b=0 $ 1M
XCT DONE VSS cap_cmim w=18u l=18u $ 490f, SHORT falls 0.35 to 0.45 us after ACT rises (lna_change, tt)
XTE DONE ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XDN1 DONEB DONE VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, so the slow edge draws under 1 uA through this stage
XDP1 DONEB DONE VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, same as XDN1
XDN2 DONEF DONEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XDP2 DONEF DONEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XIPN PREB PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XIPP PREB PRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XSN1 SHORT ACT SN1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum NAND3
XSN2 SN1 DONEF SN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XSN3 SN2 PREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XSP1 SHORT ACT VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XSP2 SHORT DONEF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XSP3 SHORT PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum

* IDLE SWITCH
* In parallel with the FBAR. It shorts the idle tank to VREP, which also holds C_B there through XBY.
* A weaker switch lets the idle FBAR ring at its own parallel resonance and costs channel 1 its rejection.
XMID TANK ENB VREP VSS sg13_lv_nmos w=30u l=0.13u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ about 100 ohm

* OUTPUT COUPLING
XCO TANK OUT cap_cmim w=5.8u l=5.8u $ 50f

* WIRE ESTIMATES
CWT TANK VSS 5f
CWG GATE VSS 3f
CWX X VSS 2f

.ends lna
