daulux operating point, dark and with 100 uA on IN (design review R6)
* python3 -m daulux.opreview runs one .op per photodiode current on this template and
* prints M1's current, V(IN), V(X) and every MOS with less than 50 mV of VDS above its
* VDSAT, in both ranges.
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.end
