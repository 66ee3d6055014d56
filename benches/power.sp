daulux supply power, fast range, dark
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

.control
tran 10p 20n
let supply_power = -v(supply_source)*i(vsupply)
meas tran power avg supply_power from=10n to=20n > /dev/null
let power_mw = 1e3*abs(power)
print power_mw
.endc
.end
