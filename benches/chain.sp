daulux chain, PRBS7 at 2.5 Gb/s fast then 1.25 Gb/s slow
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

* each range's pattern, from 100 uA; the other is scaled to nothing. In the slow run the idle
* fast pattern is stretched twice, so that its file's last point (62.4 ns) falls after the run
apattern_fast [%id(pdk IN)] pattern_fast
.model pattern_fast filesource (file="$ROOT/benches/prbs7_2g5.pwl" amploffset=[0] amplscale=[{1-range}] timescale={1+range})
apattern_slow [%id(pdk IN)] pattern_slow
.model pattern_slow filesource (file="$ROOT/benches/prbs7_1g25.pwl" amploffset=[0] amplscale=[{range}])

.control
set wr_singlescale
set wr_vecnames
tran 1p 62n 0 5p
wrdata chain_fast.txt v(outp) v(outn)
let diff = v(outp)-v(outn)
* the last 127 bit times: one whole period. Both runs stop short of the
* pattern file's last point, where the source's final breakpoint can stall the step
meas tran mean_fast avg diff from=11.2n to=62n > /dev/null
let mean_fast_mv = 1e3*mean_fast
print mean_fast_mv

alterparam range=1
reset
tran 1p 122n 0 5p
wrdata chain_slow.txt v(outp) v(outn)
let diff = v(outp)-v(outn)
meas tran mean_slow avg diff from=20.4n to=122n > /dev/null
let mean_slow_mv = 1e3*mean_slow
print mean_slow_mv
.endc
.end
