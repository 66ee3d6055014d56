cml_buffer alone: input capacitance, gain and bandwidth into its load, driven like the chain drives it
* The inputs sit at stage 2's output common mode (vcm, the chain's at each corner) through
* 1 kohm each, about the core's output resistance (r2 beside Rf, loop open), and take a
* differential AC drive through those resistors. The outputs see the specification's load,
* 100 ohm differential and 150 fF a side. a = |v(outp) - v(outn)| over the 1 V open-circuit
* drive; cin_ff is one input's capacitance to AC ground at 1.75 GHz, Miller included, from
* the current through its resistor. Tail: 100 uA into a copy of the bias block's buffer line
* diode (design/bias.sp XDB).
.param vcm=0.8
xdut inp inn outp outn vbn vdd 0 cml_buffer
vsupply vdd 0 dc {vdd}

ibias vdd vbn dc 100u
xdiode vbn vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=2

vcm cm 0 dc {vcm}
vdp dp cm dc 0 ac 0.5
vdn dn cm dc 0 ac -0.5
rsp dp inp 1k
rsn dn inn 1k

rload outp outn 100
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1
op
let itail_ma = (-i(vsupply) - 100u)*1e3
print itail_ma
ac dec 50 10meg 20g
let a = mag(v(outp)-v(outn))
meas ac a_lf find a at=10meg > /dev/null
meas ac a_175 find a at=1.75g > /dev/null
let a3 = a_lf/sqrt(2)
meas ac f3 when a=$&a3 fall=1 > /dev/null
let bw_ghz = f3/1e9
let cin = imag((v(dp)-v(inp))/1k/v(inp))/(2*pi*frequency)
meas ac cin_175 find cin at=1.75g > /dev/null
let cin_ff = cin_175*1e15
print a_lf a_175 bw_ghz cin_ff
.endc
.end
