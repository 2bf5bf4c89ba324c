.subckt mixer VDD VSS MIXIN LOP LON VG_MIX LDP LDN IFP IFN

* TRANSCONDUCTOR
* 1 um fingers match the 1 um reference device on VG_MIX, 10 times its current (40 uA)
xgm tail MIXIN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=10 as=2.04p ad=1.7p ps=16.1u pd=13.4u
xrg VG_MIX MIXIN VSS rhigh w=0.5u l=40u b=0

* SWITCHING PAIR
* wide switches keep the static-LO offset of the pair small
xswp LDP LOP tail VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=1.7p ps=15.4u pd=10.7u
xswn LDN LON tail VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=1.7p ps=15.4u pd=10.7u

* LOADS, FIRST POLE
xrlp VDD LDP VSS rppd w=1u l=46u b=0
xrln VDD LDN VSS rppd w=1u l=46u b=0
xc1p LDP VSS cap_cmim w=6u l=6u
xc1n LDN VSS cap_cmim w=6u l=6u

* SECOND POLE
xr2p LDP IFP VSS rppd w=1u l=56u b=0
xr2n LDN IFN VSS rppd w=1u l=56u b=0
xc2p IFP VSS cap_cmim w=5.5u l=5.5u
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
