daulux input overload, PRBS7 of amp peak to peak at 2.5 Gb/s fast then 1.25 Gb/s slow
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

* photocurrent peak to peak; make overload sweeps it (signoff sim --at amp=...); light=0 for
* the dark operating point
.param amp=200u light=1
* the average from the photodiode's DC source, the pattern less its average from the files:
* with the mode engaged, ngspice finds no operating point through the files' sources
.param iin={light*amp/2}

* the chain's patterns (0 to 200 uA, from 100 uA) scaled to 0 to amp and less amp/2, so that
* with the DC source the DC loop starts settled on the average; the other range's pattern is
* scaled to nothing.
* In the slow run the idle fast pattern is stretched twice, so that its last point (62.4 ns)
* does not fall inside the run: there the slow run stalled (timestep too small) at tt
apattern_fast [%id(pdk IN)] pattern_fast
.model pattern_fast filesource (file="$ROOT/benches/prbs7_2g5.pwl" amploffset=[{-light*(1-range)*amp/2}] amplscale=[{light*(1-range)*amp/200u}] timescale={1+range})
apattern_slow [%id(pdk IN)] pattern_slow
.model pattern_slow filesource (file="$ROOT/benches/prbs7_1g25.pwl" amploffset=[{-light*range*amp/2}] amplscale=[{light*range*amp/200u}])

* M1's current from a replica: an sg13_lv_nmos of M1's size whose gate, drain and source are
* driven by sources copying v(xdut.xacg.g1p), v(xdut.xacg.d1p) and v(in), read through its
* source, since a device probe fails on the extracted acg. A source current counts the
* charging of the source's capacitance: M1 cut off reads a few uA below zero
em1g m1g 0 xdut.xacg.g1p 0 1
em1d m1d 0 xdut.xacg.d1p 0 1
em1s m1s_drive 0 IN 0 1
vm1s m1s m1s_drive dc 0
xm1copy m1d m1g m1s 0 sg13_lv_nmos w=40u l=0.13u ng=8

.control
set wr_singlescale
set wr_vecnames
* the input's figures over the counted bits (16 to 142) as they reach IN; IN's and X's
* shifts from the dark operating point of the same range
alterparam light=0
reset
op
let dark = v(in)
set vin_dark = "$&dark"
let dark = (v(xdut.xp) + v(xdut.xn))/2
set xcm_dark = "$&dark"
alterparam light=1
reset
tran 1p 62n 0 5p
wrdata overload_fast.txt v(outp) v(outn)
let diff = v(outp)-v(outn)
* the last 127 bit times, as in the chain bench; both runs stop short of the pattern
* file's last point, where the source's final breakpoint can stall the step
meas tran mean_fast avg diff from=11.2n to=62n > /dev/null
let xcm = (v(xdut.xp) + v(xdut.xn))/2
meas tran vin_min min v(in) from=8.4n to=59.2n > /dev/null
meas tran vin_max max v(in) from=8.4n to=59.2n > /dev/null
meas tran xcm_avg avg xcm from=8.4n to=59.2n > /dev/null
meas tran m1_min min i(vm1s) from=8.4n to=59.2n > /dev/null
meas tran idd avg i(vsupply) from=8.4n to=59.2n > /dev/null
let mean_fast_mv = 1e3*mean_fast
let vin_dark_fast_mv = 1e3*$vin_dark
let vin_min_fast_mv = 1e3*vin_min
let vin_max_fast_mv = 1e3*vin_max
let above = abs(vin_max - $vin_dark)
let below = abs(vin_min - $vin_dark)
let vin_shift_fast_mv = 1e3*(above + below + abs(above - below))/2
let xcm_dark_fast_mv = 1e3*$xcm_dark
let xcm_fast_mv = 1e3*xcm_avg
let xcm_shift_fast_mv = 1e3*abs(xcm_avg - $xcm_dark)
let m1_min_fast_ua = 1e6*m1_min
let idd_fast_ma = -1e3*idd
print mean_fast_mv
print vin_dark_fast_mv vin_min_fast_mv vin_max_fast_mv vin_shift_fast_mv
print xcm_dark_fast_mv xcm_fast_mv xcm_shift_fast_mv m1_min_fast_ua idd_fast_ma
set vin_shift_fast = "$&vin_shift_fast_mv"
set m1_min_fast = "$&m1_min_fast_ua"

alterparam range=1
alterparam light=0
reset
op
let dark = v(in)
set vin_dark = "$&dark"
let dark = (v(xdut.xp) + v(xdut.xn))/2
set xcm_dark = "$&dark"
alterparam light=1
reset
* 10 ps steps at most in the slow range, half its points: against 5 ps at 1 mA pp, tt, an eye of
* 381.127 mV against 381.123
tran 1p 122n 0 10p
wrdata overload_slow.txt v(outp) v(outn)
let diff = v(outp)-v(outn)
meas tran mean_slow avg diff from=20.4n to=122n > /dev/null
let xcm = (v(xdut.xp) + v(xdut.xn))/2
meas tran vin_min min v(in) from=14.8n to=116.4n > /dev/null
meas tran vin_max max v(in) from=14.8n to=116.4n > /dev/null
meas tran xcm_avg avg xcm from=14.8n to=116.4n > /dev/null
meas tran m1_min min i(vm1s) from=14.8n to=116.4n > /dev/null
meas tran idd avg i(vsupply) from=14.8n to=116.4n > /dev/null
let mean_slow_mv = 1e3*mean_slow
let vin_dark_slow_mv = 1e3*$vin_dark
let vin_min_slow_mv = 1e3*vin_min
let vin_max_slow_mv = 1e3*vin_max
let above = abs(vin_max - $vin_dark)
let below = abs(vin_min - $vin_dark)
let vin_shift_slow_mv = 1e3*(above + below + abs(above - below))/2
let xcm_dark_slow_mv = 1e3*$xcm_dark
let xcm_slow_mv = 1e3*xcm_avg
let xcm_shift_slow_mv = 1e3*abs(xcm_avg - $xcm_dark)
let m1_min_slow_ua = 1e6*m1_min
let idd_slow_ma = -1e3*idd
print mean_slow_mv
print vin_dark_slow_mv vin_min_slow_mv vin_max_slow_mv vin_shift_slow_mv
print xcm_dark_slow_mv xcm_slow_mv xcm_shift_slow_mv m1_min_slow_ua idd_slow_ma

* the worse of the two ranges
let vin_shift_mv = ($vin_shift_fast + vin_shift_slow_mv + abs($vin_shift_fast - vin_shift_slow_mv))/2
let m1_min_ua = ($m1_min_fast + m1_min_slow_ua - abs($m1_min_fast - m1_min_slow_ua))/2
print vin_shift_mv m1_min_ua
.endc
.end
