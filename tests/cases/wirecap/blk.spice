* blk, extracted
.subckt blk p q r vss
X0 p q r vss sg13_lv_nmos w=1u l=0.13u
C0 q vss 1f
C1 r vss 0.5f
.ends
