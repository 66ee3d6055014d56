daulux start-up from a 1 us supply ramp, both ranges
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.param supply_from=0 iin=100u
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

.control
set wr_singlescale
set wr_vecnames
op
wrdata startup_op_fast.txt v(outp) v(outn)
tran 10n 30u 0 10n uic
wrdata startup_fast.txt v(outp) v(outn)

alterparam range=1
reset
op
wrdata startup_op_slow.txt v(outp) v(outn)
tran 10n 30u 0 10n uic
wrdata startup_slow.txt v(outp) v(outn)
.endc
.end
