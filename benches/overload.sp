daulux input overload, PRBS7 of amp peak to peak at 2.5 Gb/s fast then 1.25 Gb/s slow
.include world.inc
.include ../design/daulux.sp
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

* photocurrent peak to peak; make overload sweeps it (signoff sim --at amp=...)
.param amp=200u

* the chain's patterns (0 to 200 uA, from 100 uA) scaled to 0 to amp, from amp/2, so the
* DC loop starts settled on the average; the other range's pattern is scaled to nothing.
* In the slow run the idle fast pattern is stretched twice, so that its last point (62.4 ns)
* does not fall inside the run: there the slow run stalled (timestep too small) at tt
apattern_fast [%id(pdk IN)] pattern_fast
.model pattern_fast filesource (file="$ROOT/benches/prbs7_2g5.pwl" amploffset=[0] amplscale=[{(1-range)*amp/200u}] timescale={1+range})
apattern_slow [%id(pdk IN)] pattern_slow
.model pattern_slow filesource (file="$ROOT/benches/prbs7_1g25.pwl" amploffset=[0] amplscale=[{range*amp/200u}])

.control
set wr_singlescale
set wr_vecnames
tran 1p 62n 0 5p
wrdata overload_fast.txt v(outp) v(outn)
let diff = v(outp)-v(outn)
* the last 127 bit times, as in the chain bench; both runs stop short of the pattern
* file's last point, where the source's final breakpoint can stall the step
meas tran mean_fast avg diff from=11.2n to=62n > /dev/null
let mean_fast_mv = 1e3*mean_fast
print mean_fast_mv

alterparam range=1
reset
tran 1p 122n 0 5p
wrdata overload_slow.txt v(outp) v(outn)
let diff = v(outp)-v(outn)
meas tran mean_slow avg diff from=20.4n to=122n > /dev/null
let mean_slow_mv = 1e3*mean_slow
print mean_slow_mv
.endc
.end
