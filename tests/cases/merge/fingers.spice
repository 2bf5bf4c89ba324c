* tail, extracted by Magic
.subckt tail D G S B
X0 S G D B sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X1 D G S B sg13_lv_nmos ad=0.5p pd=3.2u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X2 S G D B sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X3 D H S B sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=4u l=1u pre_layout=0
X4 D G S B sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X5 D G S B rppd l=20u w=1u b=0
Cw0 D S 1.5e-16
.ends tail
