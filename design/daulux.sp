* daulux: the chain of the five leaves, with estimated wire loads
.subckt daulux IN IDUM OUTP OUTN RANGE IBIAS VDD VSS
xacg IN IDUM xp xn sgp sgn vbg vda VSS acg
xcore xp xn yp yn RANGE vbc VDD VSS tia_core
xbuf yp yn OUTP OUTN vbb VDD VSS cml_buffer
xdc OUTP OUTN sgp sgn RANGE vbd vbp VDD VSS dc_cancel
xbias IBIAS vbc vbb vbd vbg vbp vda VDD VSS bias

* wire loads
xwin IN VSS cparasitic c=20f
xwid IDUM VSS cparasitic c=20f
xwxp xp VSS cparasitic c=15f
xwxn xn VSS cparasitic c=15f
xwyp yp VSS cparasitic c=15f
xwyn yn VSS cparasitic c=15f
xwop OUTP VSS cparasitic c=30f
xwon OUTN VSS cparasitic c=30f
xwsp sgp VSS cparasitic c=10f
xwsn sgn VSS cparasitic c=10f
.ends daulux
