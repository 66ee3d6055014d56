daulux DC cancellation loop gain, both ranges
* The loop is cut at the gates of the input sinks (acg:sgp and acg:sgn) by
* python3 -m daulux.loopgain, which injects a voltage and a current there in turn
* (Middlebrook) with the halves in antiphase, and reads the return ratio T.
* Sign reference: T is positive at low frequency for negative feedback, so a
* reversed loop reads a phase margin near -90 deg. Dark input.
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux
.op
.ac dec 40 1 10g
.end
