.subckt pair inp inn tail vss
X0 tail inp vss vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends
