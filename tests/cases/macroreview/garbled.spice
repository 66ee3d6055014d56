* daulux, cut short
.subckt daulux IN VDD VSS
X0 VDD vda__1 VSS rsil l=56u w=10u
Rw0 vda__1 vda__2 two
.ends
