daulux acg alone: input conductance and input pole, fast range
* With 1 A AC into IN, Z = V(IN) is the input impedance that the photodiode current sees,
* its 0.5 pF included. At 30 MHz, above the boost's coupling corner, 1/|Z| is gin =
* gm1 (1 + gm_B R_B) plus the junctions' small share; f1 is where |Z| falls 3 dB below
* that value. The block's bias is made here through real devices, as the chain makes it.
* X sees only the core's input capacitance, so gin reads below the chain's acg_input,
* where the core's feedback holds X lower (11.9 mS alone at ss_hot, extracted).
.include ../design/acg.sp
.param iac=1

vsupply VDD 0 dc {vdd}

* photodiode, 0.5 pF, cathode on its own quiet source; the dummy input sees the same
vcathode cathode_source 0 dc {vdd}
rcathode cathode_source pdk 10
ccathode pdk 0 1n
ipd pdk IN dc 0 ac {iac}
cdiode IN pdk 0.5p
cdummy IDUM pdk 0.5p

* boost device bias: 25 uA into a copy of design/bias.sp's XDG, decoupled as there
ibg VDD vbg dc 25u
xdg vbg vbg 0 0 sg13_lv_nmos w=10.4u l=0.26u ng=2
xcg vbg 0 cap_cmim w=20u l=20u

* sink gates as dc_cancel drives them: 20 uA into diode masters, 1/15 of the sinks, then
* 1.25 Mohm to each gate and 10 pF floating between the gates
isp VDD dp dc 20u
xdp dp dp sdp 0 sg13_lv_nmos w=2u l=0.5u
xrdp sdp 0 0 rppd w=0.5u l=2.5u
xrp dp sgp 0 rppd w=0.5u l=2400u
isn VDD dn dc 20u
xdn dn dn sdn 0 sg13_lv_nmos w=2u l=0.5u
xrdn sdn 0 0 rppd w=0.5u l=2.5u
xrn dn sgn 0 rppd w=0.5u l=2400u
xcf sgp sgn cap_cmim w=82u l=82u

* the core's inputs: about 60 fF a side
cxp xp 0 60f
cxn xn 0 60f

xacg IN IDUM xp xn sgp sgn vbg 0 0 0 VDD VDD 0 acg

.control
set num_threads=1
op
print v(in) v(xp) v(sgp) v(vbg)
ac dec 100 1meg 20g
let zin = mag(v(in))
meas ac zmid find zin at=30meg > /dev/null
let zcorner = zmid/sqrt(2)
meas ac f1 when zin=$&zcorner fall=1 from=30meg > /dev/null
let gin_ms = 1e3/zmid
let f1_ghz = f1/1e9
print gin_ms f1_ghz
.endc
.end
