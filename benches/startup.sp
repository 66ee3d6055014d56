daulux start-up from a 1 us supply ramp, and after a loss of supply, both ranges
* In each range: a fresh start (every node at zero, every source ramped over 1 us), then four
* restarts from the settled operating point, where VDD alone falls to 0 from 2 us, stays off and
* returns over 1 us, with the light, the cathode's bias, IBIAS and RANGE on throughout: a fall
* over 1 us with 5 us or 100 us off, and falls over 20 us and 50 us with 5 us off (a rail shared
* with logic falls as its load drains the decoupling: 20 mA from 1 uF takes 54 us from 1.08 V).
* Each run lasts 30 us past the end of its last ramp.
* python3 -m daulux.settle reads each run's time from that end, and v(supply_source) tells it
* where that is.
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.param supply_from=0 iin=100u
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

* the photodiode's junction: with the supply off the light forward-biases it, and IN stays
* within a diode of the cathode; reverse-biased in operation, it leaks under a pA
dpd IN pdk photodiode
.model photodiode d(is=1e-14 cjo=0)

.control
set wr_singlescale
set wr_vecnames
op
wrdata startup_op_fast.txt v(outp) v(outn)
tran 10n 30u 0 10n uic
wrdata startup_fast.txt v(outp) v(outn) v(supply_source)

alterparam supply_from=1
alterparam loss_at=2u
alterparam loss_off=5u
reset
tran 10n 39u 0 10n
wrdata startup_fast_off5.txt v(outp) v(outn) v(supply_source)

alterparam loss_off=100u
reset
tran 10n 134u 0 10n
wrdata startup_fast_off100.txt v(outp) v(outn) v(supply_source)

alterparam loss_off=5u
alterparam loss_fall=20u
reset
tran 10n 58u 0 10n
wrdata startup_fast_fall20.txt v(outp) v(outn) v(supply_source)

alterparam loss_fall=50u
reset
tran 10n 88u 0 10n
wrdata startup_fast_fall50.txt v(outp) v(outn) v(supply_source)

alterparam range=1
alterparam supply_from=0
alterparam loss_at=1
alterparam loss_fall=1u
reset
op
wrdata startup_op_slow.txt v(outp) v(outn)
tran 10n 30u 0 10n uic
wrdata startup_slow.txt v(outp) v(outn) v(supply_source)

alterparam supply_from=1
alterparam loss_at=2u
alterparam loss_off=5u
reset
tran 10n 39u 0 10n
wrdata startup_slow_off5.txt v(outp) v(outn) v(supply_source)

alterparam loss_off=100u
reset
tran 10n 134u 0 10n
wrdata startup_slow_off100.txt v(outp) v(outn) v(supply_source)

alterparam loss_off=5u
alterparam loss_fall=20u
reset
tran 10n 58u 0 10n
wrdata startup_slow_fall20.txt v(outp) v(outn) v(supply_source)

alterparam loss_fall=50u
reset
tran 10n 88u 0 10n
wrdata startup_slow_fall50.txt v(outp) v(outn) v(supply_source)
.endc
.end
