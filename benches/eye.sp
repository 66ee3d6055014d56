daulux eye, fast range, PRBS7 under supply ripple
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.param ripple=50m ripple_period=4n
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

* prbs7 at 2.5 Gb/s, from 100 uA
apattern [%id(pdk IN)] pattern_fast
.model pattern_fast filesource (file="$ROOT/benches/prbs7_2g5.pwl" amploffset=[0] amplscale=[1])

.control
set wr_singlescale
set wr_vecnames
tran 1p 62n 0 5p
wrdata eye.txt v(outp) v(outn)
meas tran tail_min min v(xdut.xbuf.tail) from=2n to=62n > /dev/null
let tail_vds_min_mv = 1e3*tail_min
print tail_vds_min_mv
.endc
.end
