daulux input noise, fast range
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.param iac=1
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux
.include noise_integral.inc
.end
