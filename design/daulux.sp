* daulux: the chain of the five leaves, with estimated wire loads
.subckt daulux IN IDUM OUTP OUTN RANGE IBIAS VDD VSS
xacg IN IDUM xp xn sgp sgn vbg vx vdump vdn vcas vda VSS acg
xcore xp xn yp yn RANGE vbc VDD VSS tia_core
xbuf yp yn OUTP OUTN vbb VDD VSS cml_buffer
xdc OUTP OUTN sgp sgn fp fn RANGE vbd vbp VDD VSS dc_cancel
xagc IN IDUM sgp sgn fp fn vx vdump vdn vda vbg vbp vbd VDD VSS agc
xbias IBIAS vbc vbb vbd vbg vbp vda vcas VDD VSS bias

* wire loads; the sink gates', vdump's, vdn's, fp's and fn's raised to the drawn macro's wires
* (make review-macro), which the floorplan makes longer
* (each load is to VSS alone: the drawn wires' coupling of sgp and sgn to VDD is left out, so
* this view reads the supply gain under light low)
xwin IN VSS cparasitic c=20f
xwid IDUM VSS cparasitic c=20f
xwxp xp VSS cparasitic c=15f
xwxn xn VSS cparasitic c=15f
xwyp yp VSS cparasitic c=15f
xwyn yn VSS cparasitic c=15f
xwop OUTP VSS cparasitic c=30f
xwon OUTN VSS cparasitic c=30f
xwsp sgp VSS cparasitic c=56f
xwsn sgn VSS cparasitic c=56f
xwvx vx VSS cparasitic c=15f
xwvd vdump VSS cparasitic c=23f
xwvn vdn VSS cparasitic c=23f
xwfp fp VSS cparasitic c=44f
xwfn fn VSS cparasitic c=44f
.ends daulux
