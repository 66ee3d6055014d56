daulux overload mode's loop gain, both ranges, with the photodiode's DC current iin
* The loop vagc -> vagc to current (XMV) -> vx -> extra sink on IN and dump -> DC loop's sink
* gates -> level replicas -> integrator -> vagc is cut at XMV's gate (agc:vagc), the only gate
* on vagc, by python3 -m daulux.loopgain. The integrator's 10 pF (XCI), the pump's drain and
* the integrator's output stay on the return side, the node that the cut leaves them on, so
* the injections see the loop whole. The attack path (masters, att, pump) returns to vagc and
* is inside the cut. Sign reference: T is positive at low frequency for negative feedback.
* The DC loop stays closed: it is part of the path from the extra sink to the level.
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

* the dump's share k of the extra sink, from replicas of the two devices driven by copies of
* the chain's nodes (device probes fail on the extracted acg), read through their sources
exg exg 0 xdut.vx 0 1
exd exd 0 IN 0 1
vxs xs 0 dc 0
xxcopy exd exg xs 0 sg13_lv_nmos w=40u l=0.13u ng=8
edg edg 0 xdut.vdump 0 1
edd edd 0 xdut.vda 0 1
eds ds_drive 0 xdut.xacg.d1p 0 1
vds ds ds_drive dc 0
xdcopy edd edg ds 0 sg13_lv_nmos w=120u l=0.13u ng=24
.op
.ac dec 40 0.1 10g
.end
