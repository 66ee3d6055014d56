* daulux, extracted by Magic with wire resistance (a small stand-in)
.subckt daulux IN VDD VSS
X0 VDD vda__1 VSS rsil l=56u w=10u
X1 VDD vda__2 VSS rsil l=56u w=10u
Rw0 vda__1 vda__2 2.0
Rw1 vda__1 vda__3 1.0
Rw2 vda__2 vda__3 1.0
Rw3 vda__3 vda__4 0.5
Rw4 vda__3 vda__5 3.0
X2 vda__4 xp VSS rppd l=7.7u w=1u
X3 vda__5 xacg_g1p VSS rppd l=7.8u w=2u
X4 vda__3 xagc_xr VSS rppd l=11.55u w=0.5u
X5 xdc_sdp VSS__1 VSS rppd l=2.5u w=0.5u
X6 xdc_sdn VSS__2 VSS rppd l=2.5u w=0.5u
X7 xacg_snp VSS__3 VSS rppd l=2.5u w=3.75u
X8 VSS__4 xacg_snn VSS rppd l=2.5u w=3.75u
X9 VDD__1 OUTP VSS rppd l=4.63u w=6u
X10 OUTN VDD__2 VSS rppd l=4.63u w=6u
.ends
