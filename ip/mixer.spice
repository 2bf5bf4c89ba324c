.subckt mixer VDD VSS MIXIN LOP LON VG_MIX LDP LDN IFP IFN

* TRANSCONDUCTOR
* Ten 1 um fingers match the 1 um reference on VG_MIX, so the current is ten times its 4 uA.
* A single 10 um finger carries about 87 uA, because the narrow reference has a higher threshold.
xgm tail MIXIN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=10 as=2.04p ad=1.7p ps=16.1u pd=13.4u
xrg VG_MIX MIXIN VSS rhigh w=0.5u l=40u b=0 ; about 130 kOhm, far above the 0.5 kOhm of the gate node at 2.4 GHz

* SWITCHING PAIR
xswp LDP LOP tail VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=1.7p ps=15.4u pd=10.7u ; gate area for a small static-LO offset
xswn LDN LON tail VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=1.7p ps=15.4u pd=10.7u

* LOADS, FIRST POLE
xrlp VDD LDP VSS rppd w=1u l=54u b=0 ; about 14 kOhm sets the conversion gain
xrln VDD LDN VSS rppd w=1u l=54u b=0
xc1p LDP VSS cap_cmim w=5u l=5u ; with the second pole branch, first pole near 100 MHz
xc1n LDN VSS cap_cmim w=5u l=5u

* SECOND POLE
xr2p LDP IFP VSS rppd w=1u l=56u b=0 ; about 15 kOhm
xr2n LDN IFN VSS rppd w=1u l=56u b=0
xc2p IFP VSS cap_cmim w=5.5u l=5.5u ; second pole near 180 MHz with the IF gate
xc2n IFN VSS cap_cmim w=5.5u l=5.5u

* WIRE ESTIMATES
cwtail tail VSS 5f
cwldp LDP VSS 10f
cwldn LDN VSS 10f
cwifp IFP VSS 5f
cwifn IFN VSS 5f
cwlop LOP VSS 10f
cwlon LON VSS 10f
.ends mixer
