.param range=0 iin=0 iac=0 supply_ac=0
* supply_from=0: every source ramps up over ramp
.param supply_from=1 ramp=1u
* a loss of supply: from loss_at VDD falls to 0 over loss_fall, stays off for loss_off and
* returns over ramp; the other sources stay on. loss_at of 1 s keeps it out of a run
.param loss_at=1 loss_fall=1u loss_off=1u
* ripple peak to peak; a 1 s period keeps its edges out of a run
.param ripple=0 ripple_period=1
* range flips at range_time
.param range_time=1

* supply: 0.5 ohm and 1 nH of bond wire
vsupply supply_source 0 dc {vdd} ac {supply_ac} pwl(0 {supply_from*vdd} {ramp} {vdd} {loss_at} {vdd}
+ {loss_at+loss_fall} 0 {loss_at+loss_fall+loss_off} 0 {loss_at+loss_fall+loss_off+ramp} {vdd})
vripple supply_rippled supply_source pulse({-ripple/2} {ripple/2} 0 100p 100p {ripple_period/2-100p} {ripple_period})
rsupply supply_rippled supply_wire 0.5
lsupply supply_wire VDD 1n

* photodiode, 0.5 pF, cathode on its own quiet source
vcathode cathode_source 0 dc {vdd} pwl(0 {supply_from*vdd} {ramp} {vdd})
rcathode cathode_source pdk 10
ccathode pdk 0 1n
ipd pdk IN dc {iin} ac {iac} pwl(0 {supply_from*iin} {ramp} {iin})
cdiode IN pdk 0.5p
cdummy IDUM pdk 0.5p

* bias current pushed into the pin
vbias_supply bias_source 0 dc {vdd} pwl(0 {supply_from*vdd} {ramp} {vdd})
ibias bias_source IBIAS dc 100u pwl(0 {supply_from*100u} {ramp} 100u)
rbias bias_source IBIAS 1meg

* range: 0 fast, 1 slow; 100 ps edge
vrange range_source 0 dc {range*vdd} pwl(0 {supply_from*range*vdd} {ramp} {range*vdd} {range_time} {range*vdd} {range_time+100p} {(1-range)*vdd})
rrange range_source RANGE 1k

* load: 100 ohm differential, 150 fF a side
rload OUTP OUTN 100
cloadp OUTP 0 150f
cloadn OUTN 0 150f
