tia_core forward gain, fast range, loop open
* The inputs sit at 0.75 V (the ACG's X) through 1 kohm each, like the ACG's drain load, and
* a 0.5 V differential AC drive reaches them through 1 uF, so at 10 MHz they are held from a
* low impedance and the Rf loop is open: the outputs see Rf to an AC ground and 0.15 pF each,
* the CML buffer's input. A = |v(outp) - v(outn)| / |v(inp) - v(inn)| at 10 MHz.
.include ../design/tia_core.sp
xdut inp inn outp outn range vbn vdd 0 tia_core
vsupply vdd 0 dc {vdd}

* bias: 100 uA into a nmos diode like the bias block's core line (design/bias.sp XDC), so
* that the tails take 10 and 14 times it
ibias vdd vbn dc 100u
xdiode vbn vbn 0 0 sg13_lv_nmos w=20u l=0.5u ng=4

* input common mode through real impedance, differential drive through a large capacitor
vcm cm 0 dc 0.75
rcmp cm inp 1k
rcmn cm inn 1k
vdp dp 0 dc 0 ac 0.25
vdn dn 0 dc 0 ac -0.25
cdp dp inp 1u
cdn dn inn 1u

* range low: fast; from a source through 1 kohm
vrange range_source 0 dc 0
rrange range_source range 1k

* next stage: the buffer's input
cloadp outp 0 0.15p
cloadn outn 0 0.15p

.control
op
ac dec 20 1meg 100meg
let a = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
meas ac a_fast find a at=10meg > /dev/null
print a_fast
.endc
.end
