daulux overload mode idle at the specified average input, 100 uA DC, one range (param range)
* The mode's two devices on the signal half, the extra sink on IN (gate vx) and the dump
* behind M1 (gate vdump), read from replicas of their sizes whose terminals are driven by
* sources copying the chain's nodes, each read through its source (a device probe fails on
* the extracted acg). Under mismatch a replica draws its own threshold, which moves an off
* device's current by a factor, not by microamps.
* One operating point a run, in the range that the rows set (at = {range = [0, 1]}).
* mode_ua: the two currents' sum.
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.param iin=100u
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

* extra sink: drain IN, gate vx, source ground
exg exg 0 xdut.vx 0 1
exd exd 0 IN 0 1
vxs xs 0 dc 0
xxcopy exd exg xs 0 sg13_lv_nmos w=40u l=0.13u ng=8
* dump: drain the ACG's rail, gate vdump, source M1's drain
edg edg 0 xdut.vdump 0 1
edd edd 0 xdut.vda 0 1
eds ds_drive 0 xdut.xacg.d1p 0 1
vds ds ds_drive dc 0
xdcopy edd edg ds 0 sg13_lv_nmos w=120u l=0.13u ng=24

* the extra sink's drain capacitance as IN sees it, idle: a third replica, its drain at V(IN)
* with 1 V of AC at 1 GHz in series, its gate at vx's copy (an AC ground, as vx's 1 pF holds
* it). c_extra_ff is its drain current's imaginary part over 2 pi f; the dummy's twin on IDUM
* has the same size. The extracted acg adds the wiring, which this replica leaves out
vcx cxd exd dc 0 ac 1
vcs cxs 0 dc 0
xccopy cxd exg cxs 0 sg13_lv_nmos w=40u l=0.13u ng=8

.control
op
let ix_ua = 1e6*abs(i(vxs))
let idump_ua = 1e6*abs(i(vds))
let mode_ua = ix_ua + idump_ua
let vx_mv = 1e3*v(xdut.vx)
let vagc_mv = 1e3*v(xdut.xagc.vagc)
print ix_ua idump_ua mode_ua vx_mv vagc_mv
ac lin 1 1g 1g
let c_extra_ff = 1e15*abs(imag(i(vcx)))/(2*pi*1e9)
print c_extra_ff
.endc
.end
