* leaf, extracted by Magic
.subckt leaf a b vss
X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
X1 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
X2 a vss vss rppd l=2u w=0.5u
X3 a b cap_cmim l=5u w=5u
.ends
