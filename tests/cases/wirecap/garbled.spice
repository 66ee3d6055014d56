* top, extracted and cut
.subckt top IN OUT VSS
C0 a VSS seven
.ends
