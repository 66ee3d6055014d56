daulux overload mode's attack and release, PRBS7 after each step, one range (param range)
* Three runs a range. up: from the settled point at ilow (0.1 mA of DC photocurrent) the DC
* photocurrent steps to ihigh (80 ps edge) with no data, and t_settle later PRBS7 swings from
* 0 to 2 ihigh. release: from the settled point at ihigh, the step back to ilow, and t_hold
* later, while the gain is still reduced, the specified PRBS7 of 200 uA pp (average ilow).
* fall: the same step down with no data, 120 us long (100 ns steps at most), for the release.
* python3 -m daulux.transition counts the errors and reads the attack and the release from vagc
* against its operating points at ilow and ihigh.
* M1's current comes from a replica: an sg13_lv_nmos of M1's size whose gate, drain and source
* are driven by sources copying v(xdut.xacg.g1p), v(xdut.xacg.d1p) and v(in), read through
* its source (a device probe fails on the extracted acg); M1 cut off reads below zero, by the
* charging of its source's capacitance.
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.param ilow=100u ihigh=0.5m
.param t_step=1u t_settle=20u t_hold=15u t_fall=120u
* the pattern files last 62.4 ns (fast) and 122.8 ns (slow)
.param t_file={62.4n + range*60.4n}
* down: 0 for the step up, 1 for the step down; data: 1 with the run's pattern
.param down=0 data=1
.param t_data={t_step + (1-down)*t_settle + down*t_hold}
.csparam t_step={t_step} t_settle={t_settle} t_hold={t_hold} t_file={t_file} t_fall={t_fall} range={range}
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

* DC photocurrent, ilow to ihigh or back, all of it from the DC source; the pattern's source
* holds its first point, the average, before its timeoffset, less that average: with the mode
* engaged, ngspice finds no operating point through the files' sources
.param i_from={ilow + down*(ihigh - ilow)} i_to={ihigh - down*(ihigh - ilow)}
.param i_data={data*i_to}
idc pdk IN dc {i_from} pwl(0 {i_from} {t_step} {i_from} {t_step+80p} {i_to})
* 0 to 2 i_data at the range's rate. Past its file's last point a filesource's value is not
* defined (it grew from 0 to 8 uA in 4 us at a scale of 0): no run reaches the point. The idle
* fast pattern is stretched twice in the slow runs, and with no data it starts after the run
.param t_start={t_data + (1-data)}
apattern_fast [%id(pdk IN)] pattern_fast
.model pattern_fast filesource (file="$ROOT/benches/prbs7_2g5.pwl" amploffset=[{-(1-range)*i_data}] amplscale=[{(1-range)*i_data/100u}] timeoffset={t_start} timescale={1+range})
apattern_slow [%id(pdk IN)] pattern_slow
.model pattern_slow filesource (file="$ROOT/benches/prbs7_1g25.pwl" amploffset=[{-range*i_data}] amplscale=[{range*i_data/100u}] timeoffset={t_start})
* corners every 50 ps (fast) or 100 ps (slow), eight a bit, while the pattern runs: with the
* filesource alone the steps grew past a whole bit between its edges. Corners every 20 ps gave
* the same eye within 0.4 mV at 1.7 times the steps (tt, fast, the step up to 0.5 mA)
vclock clock 0 pulse(0 1 {t_start} {50p*(1+range)} {50p*(1+range)} {50p*(1+range)} {200p*(1+range)} {ceil(t_file/(200p*(1+range)))})
rclock clock 0 1k

* M1's replica
em1g m1g 0 xdut.xacg.g1p 0 1
em1d m1d 0 xdut.xacg.d1p 0 1
em1s m1s_drive 0 IN 0 1
vm1s m1s m1s_drive dc 0
xm1copy m1d m1g m1s 0 sg13_lv_nmos w=40u l=0.13u ng=8

.control
set wr_singlescale
set wr_vecnames
* 15 digits: at 21 us, 10 digits printed the steps after a breakpoint as equal times
set numdgt=15
* one range a run, as the rows set it (at = {range = [0, 1]}), so that the two ranges run
* side by side
if range = 0
  set rname = fast
else
  set rname = slow
end
* vagc at the mode's operating point (ihigh) and idle (ilow), the runs' ends
alterparam down=1
alterparam data=0
reset
op
let level = v(xdut.xagc.vagc)
set vagc_high = "$&level"
let level = t_step + t_settle + t_file - 0.4n
set up_stop = "$&level"
let level = t_step + t_hold + t_file - 0.4n
set release_stop = "$&level"
let level = t_step + t_fall
set fall_stop = "$&level"
alterparam down=0
reset
op
let vagc_low = v(xdut.xagc.vagc)
let vagc_high = $vagc_high
print t_step t_settle t_hold t_file t_fall vagc_low vagc_high > transition_{$rname}.txt
alterparam data=1
reset
tran 10n $up_stop 0 20n
wrdata transition_up_{$rname}.txt v(outp) v(outn) v(in) i(vm1s) v(xdut.xagc.vagc)
alterparam down=1
reset
tran 10n $release_stop 0 20n
wrdata transition_release_{$rname}.txt v(outp) v(outn) v(in) i(vm1s) v(xdut.xagc.vagc)
alterparam data=0
reset
tran 10n $fall_stop 0 100n
wrdata transition_fall_{$rname}.txt v(outp) v(outn) v(in) i(vm1s) v(xdut.xagc.vagc)
.endc
.end
