daulux model block run: the TIA core with its Rf in each range
* The model's second block (python3 -m daulux.modelbench writes the analyses). Each core
* input sits at the ACG's X level (vxp, vxn, from the ACG block run at the same corner)
* through RD's own kit resistor from a source at that level: no DC flows in it, and X sees
* RD to AC ground as in the chain. A differential AC current (iac, half into each side)
* enters X through 0 V sources, so Zc = v(yp, yn) / ((i(vsxp) - i(vsxn)) / 2) is the core's
* own transimpedance whatever the source impedance. The buffer and the load follow as in the
* chain, on a quiet copy of the supply; the core and its bias take the supply ripple
* (supply_ac). The wire loads between the blocks are daulux.sp's estimates.
.param iac=0 supply_ac=0 range=0 vxp=0.8 vxn=0.8

* supply: 0.5 ohm and 1 nH of bond wire, as in world.inc
vsupply supply_source 0 dc {vdd} ac {supply_ac}
rsupply supply_source supply_wire 0.5
lsupply supply_wire VDD 1n
ibias VDD IBIAS dc 100u
xbias IBIAS vbc vbb vbd vbg vbp vda vcas VDD 0 bias
vrange RANGE 0 dc {range*vdd}

* X: RD from a source at the ACG's level, the AC drive, the sensing sources
vrdp rdp 0 dc {vxp}
xrdp rdp xa 0 rppd w=2u l=7.7u
vrdn rdn 0 dc {vxn}
xrdn rdn xb 0 rppd w=2u l=7.7u
iinp 0 xa dc 0 ac {iac/2}
iinn 0 xb dc 0 ac {-iac/2}
vsxp xa xp 0
vsxn xb xn 0
xcore xp xn yp yn RANGE vbc VDD 0 tia_core

* the buffer and the load, quiet
vquiet VDDQ 0 dc {vdd}
ibiasq VDDQ IBIASQ dc 100u
xbiasq IBIASQ vbcq vbbq vbdq vbgq vbpq vdaq vcasq VDDQ 0 bias
xbuf yp yn OUTP OUTN vbbq VDDQ 0 cml_buffer
rload OUTP OUTN 100
cloadp OUTP 0 150f
cloadn OUTN 0 150f

xwxp xp 0 cparasitic c=15f
xwxn xn 0 cparasitic c=15f
xwyp yp 0 cparasitic c=15f
xwyn yn 0 cparasitic c=15f
xwop OUTP 0 cparasitic c=30f
xwon OUTN 0 cparasitic c=30f
.end
