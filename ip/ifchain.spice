.subckt ifchain VDD VSS INP INN OUTP OUTN INJP INJN VBN RX_EN SERVO_FAST

* STAGE 1
* Each input device is two 5 um halves, drawn in common centroid.
xm1pa o1n INP t1 VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ weak inversion at 7.9 uA a side (two halves) at tt, gm/Id about 24
xm1pb o1n INP t1 VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1na o1p INN t1 VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1nb o1p INN t1 VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr1p VDD o1p VSS rppd w=1u l=127u b=0 $ about 33 kOhm; the gate sits only the mixer loads' 0.16 V below VDD at ff_hot, so a larger drop puts the pair in triode there
xr1n VDD o1n VSS rppd w=1u l=127u b=0
xt1 t1 VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=3 as=2.72p ad=2.04p ps=16.1u pd=10.7u $ three unit sinks, 15.8 uA at tt

* STAGE 2
xm2pa o2n o1p t2 VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2pb o2n o1p t2 VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2na o2p o1n t2 VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2nb o2p o1n t2 VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr2p VDD o2p VSS rppd w=1u l=190u b=0 $ about 49 kOhm; this pair's gate sits a stage-1 drop below VDD, so it can take the larger drop, for 1.4 dB more chain gain at ss, 1.08 V, 70 C than 33 kOhm
xr2n VDD o2n VSS rppd w=1u l=190u b=0
xt2 t2 VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=3 as=2.72p ad=2.04p ps=16.1u pd=10.7u

* STAGE 3
xm3pa OUTN o2p t3 VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm3pb OUTN o2p t3 VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm3na OUTP o2n t3 VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm3nb OUTP o2n t3 VSS sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xr3p VDD OUTP VSS rppd w=1u l=135u b=0 $ about 35 kOhm, puts the detector input 0.25 V below VDD at tt
xr3n VDD OUTN VSS rppd w=1u l=135u b=0
xt3 t3 VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=3 as=2.72p ad=2.04p ps=16.1u pd=10.7u

* SERVO INTEGRATOR
* Lossy RC on each side into one differential capacitor of four units, two cross-connected pairs, so
* that each node carries two bottom plates.
xrbp OUTP SP VSS rhigh w=0.5u l=98u b=3 ps=0.18u $ about 1.33 MOhm in four legs, sets the normal-mode corner against the chain gain
xrbn OUTN SN VSS rhigh w=0.5u l=98u b=3 ps=0.18u
xcda1 SP SN cap_cmim w=41u l=41u $ 2.5 pF a unit, 10 pF in all
xcda2 SP SN cap_cmim w=41u l=41u
xcdb1 SN SP cap_cmim w=41u l=41u
xcdb2 SN SP cap_cmim w=41u l=41u

* FAST MODE
* The servo senses the second stage through a small resistor. With a third of the chain's gain in its
* loop and the second stage's wider swing, a saturated chain slews the capacitor several times faster
* than through the third stage at the same corner, and the third stage's pole leaves the loop.
* o2p follows INP, as OUTP does. The PMOS switches need an inverted control: one NMOS and a pull-up
* make it, and draw current only in fast mode.
xinv fastb SERVO_FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=.17p ad=.17p ps=1.7u pd=1.7u $ minimum size
xrpu VDD fastb VSS rhigh w=0.5u l=84.66u b=1 ps=0.18u $ about 0.5 MOhm, 2.4 uA while fast
xfsp o2p fastb xfp VDD sg13_lv_pmos w=1u l=0.13u as=.34p ad=.34p ps=2.7u pd=2.7u $ minimum size; its few kOhm add to the resistor
xfsn o2n fastb xfn VDD sg13_lv_pmos w=1u l=0.13u as=.34p ad=.34p ps=2.7u pd=2.7u
xrfp xfp SP VSS rhigh w=0.5u l=3.6u b=0 $ about 12 kOhm; with the 49 kOhm second-stage loads it sets the fast-mode corner
xrfn xfn SN VSS rhigh w=0.5u l=3.6u b=0

* HOLD
xhold SP RX_EN SN VDD sg13_lv_pmos w=1u l=0.13u as=.34p ad=.34p ps=2.7u pd=2.7u $ minimum size

* INJECTION PAIR
xinjp INJP SP ts VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ moderate inversion, so the larger loads leave the servo corner in place
xinjn INJN SN ts VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xts ts VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u $ two unit sinks, 10 uA, about 200 mV of range at the mixer loads

* COMMON-MODE RETURN
* A third unit sink sets a PMOS mirror that returns half the tail into each injection node, so only the
* correction current flows in the mixer loads and their drop leaves the switches saturated.
xtr pr VBN VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit sink, 5.4 uA at tt
xprd pr pr VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ low saturation voltage below the loads; one finger, as drawn
xprp INJP pr VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xprn INJN pr VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends ifchain
