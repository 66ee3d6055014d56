daulux model block run: the ACG with the 0.5 pF photodiode into the core's input
* The model's first block (python3 -m daulux.modelbench writes the analyses). The ACG and
* its rail and MB bias (the bias block) run on the rippled supply of world.inc; the core and
* the buffer, which load X and Y as in the chain, run on a quiet copy of the supply, so that
* the supply response read here is the ACG's own. The sink gates come from two replica
* masters as dc_cancel drives them (20 uA, 1/15 of the sinks, 1.25 Mohm and 10 pF), with a
* source in series with each gate for the DC loop's injection. X reaches the core through
* 0 V sources: the differential current into the core, (i(vsxp) - i(vsxn)) / 2, is the
* block's output, and two current-controlled sources make it the voltage v(isense) for .noise.
* Read per photodiode amp (ipd, iac), per differential sink-gate volt (sg_ac) and per
* supply volt (supply_ac). The wire loads between the blocks are daulux.sp's estimates.
.include world.inc
.param sg_ac=0

xacg IN IDUM xa xb sgp sgn vbg 0 0 0 vcas vda 0 acg
xbias IBIAS vbc vbb vbd vbg vbp vda vcas VDD 0 bias
vsxp xa xp 0
vsxn xb xn 0
xcore xp xn yp yn RANGE vbcq VDDQ 0 tia_core
xbuf yp yn OUTP OUTN vbbq VDDQ 0 cml_buffer

* quiet supply and bias for the core and the buffer
vquiet VDDQ 0 dc {vdd}
ibiasq VDDQ IBIASQ dc 100u
xbiasq IBIASQ vbcq vbbq vbdq vbgq vbpq vdaq vcasq VDDQ 0 bias

* sink gates: replica masters, the DC loop's filter, a source in series with each gate
ismp VDDQ dp dc 20u
xdp dp dp sdp 0 sg13_lv_nmos w=2u l=0.5u
xrdp sdp 0 0 rppd w=0.5u l=2.5u
xrp dp sgfp 0 rppd w=0.5u l=2400u
vsgp sgfp sgp dc 0 ac {-sg_ac/2}
isn VDDQ dn dc 20u
xdn dn dn sdn 0 sg13_lv_nmos w=2u l=0.5u
xrdn sdn 0 0 rppd w=0.5u l=2.5u
xrn dn sgfn 0 rppd w=0.5u l=2400u
vsgn sgfn sgn dc 0 ac {sg_ac/2}
xcf sgfp sgfn cap_cmim w=82u l=82u

* the sensed differential current as a voltage, 1 V per A
hsxp isense ism vsxp 0.5
hsxn ism 0 vsxn -0.5

* wire loads between the blocks, as in daulux.sp
xwin IN 0 cparasitic c=20f
xwid IDUM 0 cparasitic c=20f
xwxp xp 0 cparasitic c=15f
xwxn xn 0 cparasitic c=15f
xwyp yp 0 cparasitic c=15f
xwyn yn 0 cparasitic c=15f
xwop OUTP 0 cparasitic c=30f
xwon OUTN 0 cparasitic c=30f
xwsp sgp 0 cparasitic c=10f
xwsn sgn 0 cparasitic c=10f
.end
