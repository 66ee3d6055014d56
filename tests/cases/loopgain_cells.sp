.subckt twopole out
* T = fbsign*gain / ((1 + jf/1meg) (1 + jf/f2))
xm1 first out 0 0 ideal_nmos gm={gain/100k}
rfirst first 0 100k
cfirst first 0 1.5915494309e-12
esecond second 0 first 0 {fbsign}
rsecond second out 1k
csecond out 0 {1/(6.283185307179586e3*f2)}
.ends

.subckt loaded inp
* T = 50 / (1 + jf/10meg); the gate and the feedback resistor load the break
xm1 first inp 0 0 loaded_nmos gm=10m rgate=10k cgate=3.1830988618e-12
rfirst first 0 10k
esecond second 0 first 0 1
rfeedback second inp 10k
.ends

.subckt diffloop inp inn
* differential T = 25, common mode 75, both with a pole at 10meg
xm1 firstp inp 0 0 loaded_nmos gm=10m rgate=10k cgate=3.1830988618e-12
xm2 firstn
+ inn 0 0 loaded_nmos gm=10m rgate=10k cgate=3.1830988618e-12
rfirstp firstp 0 10k
rfirstn firstn 0 10k
esecondp secondp crossp firstp 0 1
ecrossp crossp 0 firstn 0 0.5
esecondn secondn crossn firstn 0 1
ecrossn crossn 0 firstp 0 0.5
rfeedbackp secondp inp 10k
rfeedbackn secondn inn 10k
.ends
