daulux model block run: the DC cancellation loop's forward path
* The model's fourth block (python3 -m daulux.modelbench writes the analyses). dc_cancel's
* inputs sit at the buffer's output level (vop, von, from the buffer block run at the same
* corner) and take a differential AC voltage (iac as volts); H = v(sgp, sgn) / v(senp, senn)
* is the path from the chain's output to the sink gates, pre-filter, pair, masters and the
* 1.25 Mohm and 10 pF at the gates included. The sink gates carry daulux.sp's wire estimate
* and the sinks' gate capacitance (two 30 um by 0.5 um gates, about 0.2 pF, an estimate).
.param iac=0 range=0 vop=0.7 von=0.7

vsupply VDD 0 dc {vdd}
ibias VDD IBIAS dc 100u
xbias IBIAS vbc vbb vbd vbg vbp vda vcas VDD 0 bias
vrange RANGE 0 dc {range*vdd}

vsenp senp 0 dc {vop} ac {iac/2}
vsenn senn 0 dc {von} ac {-iac/2}
xdc senp senn sgp sgn fp fn RANGE vbd vbp VDD 0 dc_cancel
csgp sgp 0 0.2p
csgn sgn 0 0.2p
xwsp sgp 0 cparasitic c=10f
xwsn sgn 0 cparasitic c=10f
.end
