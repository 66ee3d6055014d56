daulux transimpedance, both ranges
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.param iac=1
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

.control
set wr_singlescale
set wr_vecnames
op
ac dec 50 1meg 20g
let zt_db = db(v(outp)-v(outn))
* the curves for the datasheet's plots (doc/datasheet_plots.py)
wrdata zt_fast.txt zt_db
meas ac zt find zt_db at=10meg > /dev/null
let zt_3db = zt - db(sqrt(2))
meas ac bw when zt_db=$&zt_3db fall=1 from=10meg > /dev/null
meas ac zt_max max zt_db from=10meg to=20g > /dev/null
let zt_fast_dbohm = zt
let bw_fast_ghz = bw/1e9
let peaking_fast_db = zt_max - zt
print zt_fast_dbohm bw_fast_ghz peaking_fast_db

alterparam range=1
reset
op
ac dec 50 1meg 20g
let zt_db = db(v(outp)-v(outn))
wrdata zt_slow.txt zt_db
meas ac zt find zt_db at=10meg > /dev/null
let zt_3db = zt - db(sqrt(2))
meas ac bw when zt_db=$&zt_3db fall=1 from=10meg > /dev/null
meas ac zt_max max zt_db from=10meg to=20g > /dev/null
let zt_slow_dbohm = zt
let bw_slow_ghz = bw/1e9
let peaking_slow_db = zt_max - zt
print zt_slow_dbohm bw_slow_ghz peaking_slow_db
.endc
.end
