.subckt detector VDD VSS INP INN DET_OUT DET_REF VBN

* SQUARE-LAW PAIR
xfp VDD INP DET_OUT VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.7u pd=8.7u ; weak inversion at 5 uA for the square law
xfn VDD INN DET_OUT VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xso DET_OUT VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=2.04p ps=10.7u pd=13.4u ; two unit sinks, 10 uA
xco DET_OUT VSS cap_cmim w=120u l=120u ; about 22 pF, with the 1 pF load about 110 ns against 1/(2 gm)

* REPLICA
xrcp INP cm VSS rhigh w=0.5u l=170u b=0 ; about 0.5 MOhm, small load on the last IF stage
xrcn INN cm VSS rhigh w=0.5u l=170u b=0
xccm cm VSS cap_cmim w=18u l=18u ; filters the IF residue at the common-mode node
xfr VDD cm DET_REF VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=2.04p ps=10.7u pd=13.4u ; the replica pair as one two-finger device
xsr DET_REF VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=2.04p ps=10.7u pd=13.4u ; two unit sinks, 10 uA
xcr DET_REF VSS cap_cmim w=120u l=120u ; same as the output capacitor, so both settle alike

* WIRE ESTIMATES
cwout DET_OUT VSS 10f
cwref DET_REF VSS 10f
.ends detector
