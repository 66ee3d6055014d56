* a small leaf as signoff extract writes it: a pair of two fingers each, one drawn reversed,
* a tail of three fingers, a capacitor and a wire's capacitance
.subckt pair inp inn outp outn tail vbn vss
X0 outp inp tail vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X1 tail inp outp vss sg13_lv_nmos ad=0.5p pd=3u as=1p ps=6u w=4u l=0.13u pre_layout=0
X2 outn inn tail vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X3 outn inn tail vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X4 tail vbn vss vss sg13_lv_nmos ad=0.6p pd=4u as=0.6p ps=4u w=2u l=0.5u pre_layout=0
X5 vss vbn tail vss sg13_lv_nmos ad=0.6p pd=4u as=0.6p ps=4u w=2u l=0.5u pre_layout=0
X6 tail vbn vss vss sg13_lv_nmos ad=0.6p pd=4u as=0.6p ps=4u w=2u l=0.5u pre_layout=0
X7 outp outn cap_cmim l=5u w=5u
C0 outp vss 2.5f
.ends
