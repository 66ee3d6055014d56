* daulux_macro: the drawn macro's LVS schematic, the instance lines of design/daulux.sp without
* its estimated wire loads, whose wires the layout draws; make build checks that the two agree
.subckt daulux IN IDUM OUTP OUTN RANGE IBIAS VDD VSS
xacg IN IDUM xp xn sgp sgn vbg vx vdump vdn vcas vda VSS acg
xcore xp xn yp yn RANGE vbc VDD VSS tia_core
xbuf yp yn OUTP OUTN vbb VDD VSS cml_buffer
xdc OUTP OUTN sgp sgn fp fn RANGE vbd vbp VDD VSS dc_cancel
xagc IN IDUM sgp sgn fp fn vx vdump vdn vda vbg vbp vbd VDD VSS agc
xbias IBIAS vbc vbb vbd vbg vbp vda vcas VDD VSS bias
.ends daulux
