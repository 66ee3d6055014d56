daulux shunt-feedback loop gain of the core, both ranges
* The loop is cut at the gates of the core's input pair (tia_core:inp and inp's twin inn)
* by python3 -m daulux.loopgain: Middlebrook's voltage and current injections, the halves
* in antiphase for the differential loop and in phase for the common-mode loop that the
* cross-coupled Rf makes. The core drives the real buffer and the 100 ohm, 150 fF load,
* and sees the ACG at its input, as in the chain. Dark input, DC loop closed.
* Where |T| < 1 at every frequency the tool prints pm = 180 and no_crossing = 1.
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux
.op
.ac dec 40 100k 50g
.end
