daulux overload mode's loop gain, both ranges, with the photodiode's DC current iin
* The loop vagc -> vagc to current (XMV) -> vx -> extra sink on IN and dump -> DC loop's sink
* gates -> level replicas -> integrator -> vagc is cut at XMV's gate (agc:vagc), the only gate
* on vagc, by python3 -m daulux.loopgain. The integrator's 10 pF (XCI), the pump's drain and
* the integrator's output stay on the return side, the node that the cut leaves them on, so
* the injections see the loop whole. The attack path (masters, att, pump) returns to vagc and
* is inside the cut. Sign reference: T is positive at low frequency for negative feedback.
* The DC loop stays closed: it is part of the path from the extra sink to the level.
.include world.inc
.include ../design/daulux.sp
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux
.op
.ac dec 40 0.1 10g
.end
