* top, extracted
.subckt top IN OUT VSS
X0 IN a VSS sg13_lv_nmos w=1u l=0.13u
C0 a VSS 7f
C1 a b 1f
C2 b VSS 3.5e-15
C3 IN VSS 2f
.ends
