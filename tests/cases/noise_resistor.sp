noise integral check on a plain resistor
.param r=1k
ipd 0 outp dc 0 ac 1
rtest outp outn {r}
vground outn 0 0
.include ../../benches/noise_integral.inc
.end
