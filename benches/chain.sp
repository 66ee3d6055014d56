daulux chain, PRBS7 at 2.5 Gb/s fast then 1.25 Gb/s slow
.param vdd=1.2
.include world.inc
.include ../design/daulux.sp
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

* each range's pattern, from 100 uA; the other is scaled to nothing
apattern_fast [%id(pdk IN)] pattern_fast
.model pattern_fast filesource (file="$ROOT/benches/prbs7_2g5.pwl" amploffset=[0] amplscale=[{1-range}])
apattern_slow [%id(pdk IN)] pattern_slow
.model pattern_slow filesource (file="$ROOT/benches/prbs7_1g25.pwl" amploffset=[0] amplscale=[{range}])

.control
set wr_singlescale
set wr_vecnames
tran 1p 62.4n 0 5p
wrdata chain_fast.txt v(outp) v(outn)
let diff = v(outp)-v(outn)
* last 127 bits: one whole period
meas tran mean_fast avg diff from=11.6n to=62.4n > /dev/null
let mean_fast_mv = 1e3*mean_fast
print mean_fast_mv

alterparam range=1
reset
tran 1p 122.8n 0 5p
wrdata chain_slow.txt v(outp) v(outn)
let diff = v(outp)-v(outn)
meas tran mean_slow avg diff from=21.2n to=122.8n > /dev/null
let mean_slow_mv = 1e3*mean_slow
print mean_slow_mv
.endc
.end
