.subckt detector VDD VSS INP INN DET_OUT DET_REF VBN

* SQUARE-LAW PAIR
xfp VDD INP DET_OUT VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xfn VDD INN DET_OUT VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xso DET_OUT VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=2.04p ps=10.7u pd=13.4u
xco DET_OUT VSS cap_cmim w=120u l=120u

* REPLICA
* both replica gates share one node, so the pair is one two-finger device
xrcp INP cm VSS rhigh w=0.5u l=170u b=0
xrcn INN cm VSS rhigh w=0.5u l=170u b=0
xccm cm VSS cap_cmim w=18u l=18u
xfr VDD cm DET_REF VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=2.04p ps=10.7u pd=13.4u
xsr DET_REF VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=2.04p ps=10.7u pd=13.4u
xcr DET_REF VSS cap_cmim w=120u l=120u

* WIRE ESTIMATES
cwout DET_OUT VSS 10f
cwref DET_REF VSS 10f
.ends detector
