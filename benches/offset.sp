daulux dark output offset, both ranges
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

.control
op
let vos_fast_mv = 1e3*abs(v(outp)-v(outn))
print vos_fast_mv

alterparam range=1
reset
op
let vos_slow_mv = 1e3*abs(v(outp)-v(outn))
print vos_slow_mv

let vos_mv = (op1.vos_fast_mv + vos_slow_mv + abs(op1.vos_fast_mv - vos_slow_mv))/2
print vos_mv
.endc
.end
