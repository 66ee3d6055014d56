daulux dc_cancel alone: the pole at the sink gates
* dc_cancel as the chain drives it. Bias lines through real devices as in the bias block: 100 uA
* pulled from a pmos master's diode (vbp), and a pmos unit from it into the line's nmos diode
* (vbn). The two input sinks (30 um by 0.5 um, their 0.1 kohm degeneration, drains held at
* 0.3 V, V(IN) at ss_cold) with the chain's 10 fF wire estimate on sgp and sgn. senp and senn
* from a source at the buffer's output common mode, VDD - 0.45 V (0.75 V tt, 0.63 V ss, 0.87 V
* ff_cold), with 1 V differential AC. H = v(sgp, sgn) / v(senp, senn): a0 its value at 10 Hz,
* f_sg where it falls 3 dB below it: the pole of 1.25 Mohm a side against the 10 pF floating
* (20 pF differential a side) and the sinks' gates. offset_mv is sgp - sgn with no input.
.include ../design/dc_cancel.sp

vsupply VDD 0 dc {vdd}

* bias: pmos master and the dc_cancel line, as design/bias.sp draws them
ibp vbp 0 dc 100u
xpp vbp vbp VDD VDD sg13_lv_pmos w=16u l=1u ng=4
xcp VDD vbp cap_cmim w=20u l=20u
xpd vbn vbp VDD VDD sg13_lv_pmos w=16u l=1u ng=4
xdd vbn vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4
xcd vbn 0 cap_cmim w=20u l=20u

* sense inputs at the buffer's output common mode
vsenp senp cm dc 0 ac 0.5
vsenn senn cm dc 0 ac -0.5
vcm cm 0 dc {vdd-0.45}

xdut senp senn sgp sgn fp fn 0 vbn vbp VDD 0 dc_cancel

* the input sinks' gates and the chain's wire estimate
vin in 0 dc 0.3
xmsp in sgp snp 0 sg13_lv_nmos w=30u l=0.5u ng=6
xrsp snp 0 0 rppd w=7.5u l=2.5u
xmsn in sgn snn 0 sg13_lv_nmos w=30u l=0.5u ng=6
xrsn snn 0 0 rppd w=7.5u l=2.5u
xwsp sgp 0 cparasitic c=10f
xwsn sgn 0 cparasitic c=10f

.control
set num_threads=1
op
let offset_mv = 1e3*abs(v(sgp)-v(sgn))
print v(sgp) v(sgn) v(fp) v(xdut.dp) v(xdut.vg) offset_mv
ac dec 50 10 10meg
let h = mag(v(sgp)-v(sgn))
meas ac a0 find h at=10 > /dev/null
let hcorner = a0/sqrt(2)
meas ac f_sg when h=$&hcorner fall=1 > /dev/null
let f_sg_khz = f_sg/1e3
print a0 f_sg_khz
.endc
.end
