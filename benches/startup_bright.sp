daulux start-up from a 1 us supply ramp under strong light, both ranges
* As benches/startup.sp, with 0.5 mA of DC photocurrent on IN from the ramp on: the overload
* mode must engage during start-up. python3 -m daulux.settle reads the settling time within
* 15 mV of the final value; the runs last 100 us, so that a start-up slower than the row's
* 50 us still reads its own time. V(IN)'s peak is printed for each range.
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.param supply_from=0 iin=500u
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

.control
set wr_singlescale
set wr_vecnames
op
wrdata startup_op_fast.txt v(outp) v(outn)
tran 10n 100u 0 10n uic
wrdata startup_fast.txt v(outp) v(outn) v(supply_source)
meas tran vin_peak max v(in) > /dev/null
let vin_peak_fast_mv = 1e3*vin_peak
print vin_peak_fast_mv

alterparam range=1
reset
op
wrdata startup_op_slow.txt v(outp) v(outn)
tran 10n 100u 0 10n uic
wrdata startup_slow.txt v(outp) v(outn) v(supply_source)
meas tran vin_peak max v(in) > /dev/null
let vin_peak_slow_mv = 1e3*vin_peak
print vin_peak_slow_mv
.endc
.end
