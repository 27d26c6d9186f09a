* test netlist: two finger groups, a shorted dummy and one wiring capacitor
.subckt pair xp cm cmc sp1 outp vss
X0 xp cm sp1 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 sp1 cm xp vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 xp cm sp1 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 xp cmc sp1 vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X4 xp cmc sp1 vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X5 vss vss cap_cmim l=12.9u w=12.9u
X6 xp outp cap_cmim l=12.9u w=12.9u
Cw0 xp vss 1.5e-15
.ends pair
