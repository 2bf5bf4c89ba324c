.subckt detector VDD VSS INP INN DET_OUT DET_REF VBN PRE

* SQUARE-LAW PAIR
xfp VDD INP DET_OUT VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.7u pd=8.7u $ weak inversion at 5 uA for the square law
xfn VDD INN DET_OUT VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xso DET_OUT VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=2.04p ps=10.7u pd=13.4u $ two unit sinks, 10 uA
xco DET_OUT VSS cap_cmim w=120u l=120u $ about 22 pF, with the 1 pF load about 110 ns against 1/(2 gm)

* REPLICA
xrcp INP cm VSS rhigh w=0.5u l=170u b=0 $ about 0.5 MOhm, small load on the last IF stage
xrcn INN cm VSS rhigh w=0.5u l=170u b=0
xccm cm VSS cap_cmim w=18u l=18u $ filters the IF residue at the common-mode node
xfr VDD cm DET_REF VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=2.04p ps=10.7u pd=13.4u $ the replica pair as one two-finger device
xsr DET_REF VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=2.04p ps=10.7u pd=13.4u $ two unit sinks, 10 uA
xcr DET_REF VSS cap_cmim w=120u l=120u $ same as the output capacitor, so both settle alike

* START-UP SINKS
* Before the reference starts, the IF outputs sit at VDD and both outputs charge high; one 10 uA sink
* alone takes over a microsecond to bring 22 pF back. While the bias block's precharge pulse PRE is
* high, four more unit sinks on each output triple the slew rate. When it falls, both outputs rise by
* the same VGS step, which the followers supply quickly, well before the servo leaves its fast mode.
xswo DET_OUT PRE bo VSS sg13_lv_nmos w=2u l=0.13u as=.68p ad=.68p ps=4.68u pd=4.68u $ switch, a small drop at 20 uA
xsbo bo VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=3.4p ad=2.72p ps=21.7u pd=14.7u $ four unit sinks, 20 uA
xswr DET_REF PRE br VSS sg13_lv_nmos w=2u l=0.13u as=.68p ad=.68p ps=4.68u pd=4.68u
xsbr br VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=3.4p ad=2.72p ps=21.7u pd=14.7u

* WIRE ESTIMATES
cwout DET_OUT VSS 10f
cwref DET_REF VSS 10f
.ends detector
