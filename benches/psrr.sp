daulux supply to differential output, both ranges, dark and at the specified input's average
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.param supply_ac=1
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux

.control
set wr_singlescale
set wr_vecnames

* dark
op
ac dec 50 1meg 1g
let gain = mag(v(outp)-v(outn))
* the curves for the datasheet's plots (doc/datasheet_plots.py)
wrdata psrr_fast.txt gain
let peak = vecmax(gain)
let peak_mhz = vecmax(real(frequency)*(gain ge peak))/1e6

alterparam range=1
reset
op
ac dec 50 1meg 1g
let gain = mag(v(outp)-v(outn))
wrdata psrr_slow.txt gain
let peak = vecmax(gain)
let peak_mhz = vecmax(real(frequency)*(gain ge peak))/1e6

* 100 uA DC on IN, PRBS7 at 200 uA pp's average: the DC loop steers the two sinks apart
alterparam iin=100u
alterparam range=0
reset
op
ac dec 50 1meg 1g
let gain = mag(v(outp)-v(outn))
wrdata psrr_fast_lit.txt gain
let peak = vecmax(gain)
let peak_mhz = vecmax(real(frequency)*(gain ge peak))/1e6

alterparam range=1
reset
op
ac dec 50 1meg 1g
let gain = mag(v(outp)-v(outn))
wrdata psrr_slow_lit.txt gain
let peak = vecmax(gain)
let peak_mhz = vecmax(real(frequency)*(gain ge peak))/1e6

let gain_fast = ac1.peak
let gain_slow = ac2.peak
let gain_fast_lit = ac3.peak
let gain_slow_lit = ac4.peak
print gain_fast gain_slow gain_fast_lit gain_slow_lit

* the worst of the four runs, and its frequency
let gain_max = ac1.peak
let gain_max_freq_mhz = ac1.peak_mhz
let worse = ac2.peak gt gain_max
let gain_max_freq_mhz = worse*ac2.peak_mhz + (1-worse)*gain_max_freq_mhz
let gain_max = worse*ac2.peak + (1-worse)*gain_max
let worse = ac3.peak gt gain_max
let gain_max_freq_mhz = worse*ac3.peak_mhz + (1-worse)*gain_max_freq_mhz
let gain_max = worse*ac3.peak + (1-worse)*gain_max
let worse = ac4.peak gt gain_max
let gain_max_freq_mhz = worse*ac4.peak_mhz + (1-worse)*gain_max_freq_mhz
let gain_max = worse*ac4.peak + (1-worse)*gain_max
let gain_lit = (ac3.peak + ac4.peak + abs(ac3.peak - ac4.peak))/2
print gain_max gain_max_freq_mhz gain_lit
.endc
.end
