* acg: common-gate input with gm_B R_B boost, both halves in one cell
* Per half: M1 common gate, source at the input, drain at d1 under a cascode to X with RD to
* the rail; MB, a common source whose gate is AC-coupled to the input by Cc, drives M1's gate
* through RB; the sink below the input is one of the DC loop's two, its gate driven by
* dc_cancel. The overload mode (agc) adds, on the signal half, an extra sink on IN (vx) and a
* dump from d1 to the rail (vdump) that takes M1's current above the cascode's, and with it
* the same share of the signal; the dummy half carries both devices held off.
* Drawn by layout/acg.tcl, whose size table follows this file; its wire loads come from
* the extracted netlist. Cc is four repeated units, since a cap_cmim unit is at most 30 um.
.subckt acg inp inn outp outn sgp sgn vbg vx vdump vdn vcas vdd vss

* signal half
XM1P d1p g1p inp vss sg13_lv_nmos w=40u l=0.13u ng=8       $ 7.5 uA/um at 0.3 mA: gm1 near 4.5 mS, Cgs1 about 45 fF
XMCP outp vcas d1p vss sg13_lv_nmos w=30u l=0.13u ng=6     $ cascode, gate on the rail filtered: 10 uA/um leaves M1 0.17 V of VDS at ss_cold
XMDP vdd vdump d1p vss sg13_lv_nmos w=120u l=0.13u ng=24   $ dump, 4 x the cascode: its source junction on d1 sets the cascode's noise and a pole; 4 times the cascode's current at 2 mA pp with its gate at the rail
XMXP inp vx vss vss sg13_lv_nmos w=40u l=0.13u ng=8        $ extra sink, off when idle: 2 mA at VGS 0.8 V with 0.15 V of VDS at ss_cold; 20 fF on IN, 0.3 pA/rtHz of the boost's noise
XRDP vdd outp vss rppd w=2u l=7.7u                        $ 1.0 kohm: 0.3 V drop leaves X at 0.78 V at ss_cold for the core's tail; A x RD sets the slow-range Zt
XMBP g1p bgp vss vss sg13_lv_nmos w=80u l=0.26u ng=16     $ 4.7 uA/um at 0.375 mA: the boost's voltage noise across C_IN is the largest share; gate area 21 um2 for matching
XRBP vdd g1p vss rppd w=4u l=7.8u                         $ 0.51 kohm: 0.19 V drop keeps G1 near 0.89 V at ss_cold; wide to match
XCCP1 inp bgp cap_cmim w=18u l=18u                        $ Cc, 4 x 18 um: 1.9 pF with 100 kohm, 0.8 MHz coupling corner
XCCP2 inp bgp cap_cmim w=18u l=18u
XCCP3 inp bgp cap_cmim w=18u l=18u
XCCP4 inp bgp cap_cmim w=18u l=18u
XRGP vbg bgp vss rppd w=0.5u l=192u                       $ 100 kohm dc feed from vbg
XMSP inp sgp snp vss sg13_lv_nmos w=30u l=0.5u ng=6       $ sink at 10 uA/um: VDSAT 0.17 V, 60 mV under the 0.23 V left at ss_cold
XRSP snp vss vss rppd w=7.5u l=2.5u                       $ 0.1 kohm degeneration: 30 mV, 15 x the master's resistor in width

* dummy half, the same devices; its dump and extra sink are held off, the dump's gate (vdn)
* by a twin of vdump's network in agc
XM1N d1n g1n inn vss sg13_lv_nmos w=40u l=0.13u ng=8
XMCN outn vcas d1n vss sg13_lv_nmos w=30u l=0.13u ng=6
XMDN vdd vdn d1n vss sg13_lv_nmos w=120u l=0.13u ng=24
XMXN inn vss vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XRDN vdd outn vss rppd w=2u l=7.7u
XMBN g1n bgn vss vss sg13_lv_nmos w=80u l=0.26u ng=16
XRBN vdd g1n vss rppd w=4u l=7.8u
XCCN1 inn bgn cap_cmim w=18u l=18u
XCCN2 inn bgn cap_cmim w=18u l=18u
XCCN3 inn bgn cap_cmim w=18u l=18u
XCCN4 inn bgn cap_cmim w=18u l=18u
XRGN vbg bgn vss rppd w=0.5u l=192u
XMSN inn sgn snn vss sg13_lv_nmos w=30u l=0.5u ng=6
XRSN snn vss vss rppd w=7.5u l=2.5u

.ends acg
