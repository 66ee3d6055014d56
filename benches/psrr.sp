daulux supply to differential output, both ranges
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.param supply_ac=1
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

.control
set wr_singlescale
set wr_vecnames
op
ac dec 50 1meg 1g
let gain = mag(v(outp)-v(outn))
* the curves for the datasheet's plots (doc/datasheet_plots.py)
wrdata psrr_fast.txt gain
let gain_fast = vecmax(gain)
let fast_mhz = vecmax(real(frequency)*(gain ge gain_fast))/1e6
print gain_fast

alterparam range=1
reset
op
ac dec 50 1meg 1g
let gain = mag(v(outp)-v(outn))
wrdata psrr_slow.txt gain
let gain_slow = vecmax(gain)
let slow_mhz = vecmax(real(frequency)*(gain ge gain_slow))/1e6
print gain_slow

let slow_worse = gain_slow gt ac1.gain_fast
let gain_max = slow_worse*gain_slow + (1-slow_worse)*ac1.gain_fast
let gain_max_freq_mhz = slow_worse*slow_mhz + (1-slow_worse)*ac1.fast_mhz
print gain_max gain_max_freq_mhz
.endc
.end
