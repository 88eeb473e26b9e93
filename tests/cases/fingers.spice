* four-finger pair and a cascode, extracted by Magic
.subckt pair in out bias vdd vss
X0 out in tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.6p ps=3.2u w=5u l=0.5u pre_layout=0
X1 tail in out vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.6p ps=3.2u w=5u l=0.5u pre_layout=0
X2 out in tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.6p ps=3.2u w=5u l=0.5u pre_layout=0
X3 out in tail vss sg13_lv_nmos ad=0.6p pd=3.2u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X4 vdd bias out vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u
+ l=0.75u pre_layout=0
X5 tail bias vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
C0 in vss 41.0f
.ends pair
