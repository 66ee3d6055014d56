daulux agc alone: the fast attack's threshold on IN against IDUM, the mode idle
* The acg's nodes that agc sees stand at their dark levels: IN and IDUM at M1's source from a
* replica of M1 at 0.3 mA (through 100 ohm each, as the input's low impedance), the sink gates
* from diode masters at the DC loop's dark difference (100 uA of average, 1/15 of the sinks), the
* pre-filtered outputs 10 mV apart on 0.62 VDD, the rail 11 mV under VDD; vx, vdump and vdn load
* copies of the gates they drive. Bias lines through real devices, as design/bias.sp makes them.
* fa_dc_mv: V(IN) - V(IDUM) where vx crosses 0.2 V in a DC sweep of IN over IDUM.
* fa_ramp_mv: the same on a ramp of 20 mV/ns from 0, where the pair's and the output stage's node
* capacitance delays vx; fa_delay_ns: from a step of 0.3 V on IN to vx at 0.2 V. The ramp starts
* 110 ns after the step, once vx's 0.25 pF has fallen back to rest through its bleed (0.2 V after
* 22 to 30 ns, 10 mV after 43 to 63).
.include ../design/agc.sp
xdut IN IDUM sgp sgn fp fn vx vdump vdn vda vbg vbp vbn VDD 0 agc
vsupply VDD 0 dc {vdd}

* pmos unit line and the DC loop's nmos line, 100 uA each, decoupled
ipp vbp 0 dc 100u
xpp vbp vbp VDD VDD sg13_lv_pmos w=16u l=1u ng=4
xcp VDD vbp cap_cmim w=20u l=20u
ind VDD vbn dc 100u
xdd vbn vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4
xcd vbn 0 cap_cmim w=20u l=20u

* boost bias line: 25 uA into a copy of MB / 11.5
ibg VDD vbg dc 25u
xdg vbg vbg 0 0 sg13_lv_nmos w=6.94u l=0.26u ng=2
xcg vbg 0 cap_cmim w=20u l=20u

* the input's level: a replica of M1 at 0.3 mA, its gate at G1's level, 0.3 V under VDD
vg1 g1 0 dc {vdd-0.3}
xm1 VDD g1 cm 0 sg13_lv_nmos w=40u l=0.13u ng=8
icm cm 0 dc 300u
vstep drive 0 dc 0 pwl(0 0 1n 0 1.1n 0.3 40n 0.3 41n 0 150n 0 165n 0.3)
ein inx cm drive 0 1
rin inx IN 100
rid cm IDUM 100

* sink gates: 1/15 masters at (0.3 mA + or - 50 uA) / 15
isp VDD dp dc 23.33u
xdp dp dp sdp 0 sg13_lv_nmos w=2u l=0.5u
xrdp sdp 0 0 rppd w=0.5u l=2.5u
isn VDD dn dc 16.67u
xdn dn dn sdn 0 sg13_lv_nmos w=2u l=0.5u
xrdn sdn 0 0 rppd w=0.5u l=2.5u
xrp dp sgp 0 rppd w=0.5u l=2400u
xrn dn sgn 0 rppd w=0.5u l=2400u

* the DC loop's pre-filtered outputs and the ACG rail
vfp fp 0 dc {0.62*vdd+0.005}
vfn fn 0 dc {0.62*vdd-0.005}
vvda vda 0 dc {vdd-0.011}

* the gates that vx, vdump and vdn drive: the extra sink, the dump and the dummy dump
vxd xd 0 dc 0.3
xmx xd vx 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
vdd1 d1 0 dc 0.5
xmd vda vdump d1 0 sg13_lv_nmos w=120u l=0.13u ng=24
xmdn vda vdn d1 0 sg13_lv_nmos w=120u l=0.13u ng=24

.control
set num_threads=1
op
let vagc_mv = 1e3*v(xdut.vagc)
let vx_mv = 1e3*v(vx)
let in_mv = 1e3*v(in)
print in_mv vx_mv vagc_mv
dc vstep 0 0.3 0.001
let dv = v(in) - v(idum)
meas dc fa_dc find dv when v(vx)=0.2 rise=1
let fa_dc_mv = 1e3*fa_dc
print fa_dc_mv
tran 10p 170n
let dv = v(in) - v(idum)
meas tran t_step when v(vx)=0.2 rise=1 from=1n to=40n
let fa_delay_ns = (t_step - 1.05e-9)*1e9
meas tran fa_ramp find dv when v(vx)=0.2 rise=1 from=150n
let fa_ramp_mv = 1e3*fa_ramp
print fa_delay_ns fa_ramp_mv
.endc
.end
