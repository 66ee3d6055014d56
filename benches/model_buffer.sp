daulux model block run: the CML buffer into its load
* The model's third block (python3 -m daulux.modelbench writes the analyses). The inputs
* sit at the core's output level (vyp, vyn, from the core block run at the same corner) and
* take a differential voltage, vdp on the p side and its negative on the n side: a DC sweep
* of vdp gives the limiting (a tanh of 2 vdp), an AC run (iac as volts) the gain
* Ab = v(outp, outn) / v(inp, inn), and an AC
* run on the supply (supply_ac) the buffer's own supply response. The load is the
* specification's, 100 ohm differential and 150 fF a side, with daulux.sp's wire estimate.
.param iac=0 supply_ac=0 vyp=0.8 vyn=0.8

vsupply supply_source 0 dc {vdd} ac {supply_ac}
rsupply supply_source supply_wire 0.5
lsupply supply_wire VDD 1n
ibias VDD IBIAS dc 100u
xbias IBIAS vbc vbb vbd vbg vbp vda vcas VDD 0 bias

vcmp cmp 0 dc {vyp}
vcmn cmn 0 dc {vyn}
vdp inp cmp dc 0 ac {iac/2}
edn inn cmn inp cmp -1
xbuf inp inn OUTP OUTN vbb VDD 0 cml_buffer
rload OUTP OUTN 100
cloadp OUTP 0 150f
cloadn OUTN 0 150f
xwop OUTP 0 cparasitic c=30f
xwon OUTN 0 cparasitic c=30f
.end
