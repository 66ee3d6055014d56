* acg: common-gate input with gm_B R_B boost, both halves in one cell
* Per half: M1 common gate, source at the input, drain at X with RD to VDD; MB, a common
* source whose gate is AC-coupled to the input by Cc, drives M1's gate through RB; the sink
* below the input is one of the DC loop's two, its gate driven by dc_cancel.
.subckt acg inp inn outp outn sgp sgn vbg vdd vss

* signal half
XM1P outp g1p inp vss sg13_lv_nmos w=40u l=0.13u ng=8      $ 10 uA/um at 0.4 mA: gm1 near 5 mS, Cgs1 about 45 fF
XRDP vdd outp vss rppd w=2u l=7.7u                        $ 1.0 kohm: 0.4 V drop at tt, A x RD sets the slow-range Zt
XMBP g1p bgp vss vss sg13_lv_nmos w=80u l=0.26u ng=16     $ 3 uA/um at 0.25 mA: gm/Id near 17; gate area 21 um2 for matching
XRBP vdd g1p vss rppd w=4u l=11.7u                        $ 0.76 kohm: 0.19 V drop keeps G1 near 0.89 V at ss_cold; wide to match
XCCP inp bgp cap_cmim w=36u l=36u                         $ 1.9 pF with 100 kohm: 0.8 MHz coupling corner
XRGP vbg bgp vss rppd w=0.5u l=192u                       $ 100 kohm dc feed from vbg
XMSP inp sgp snp vss sg13_lv_nmos w=16u l=0.5u ng=4       $ sink at 23 uA/um: VGS low enough for the DC loop's sources
XRSP snp vss vss rppd w=4u l=3.2u                         $ 0.2 kohm degeneration: 75 mV, sink gm_eff near half

* dummy half, the same devices
XM1N outn g1n inn vss sg13_lv_nmos w=40u l=0.13u ng=8
XRDN vdd outn vss rppd w=2u l=7.7u
XMBN g1n bgn vss vss sg13_lv_nmos w=80u l=0.26u ng=16
XRBN vdd g1n vss rppd w=4u l=11.7u
XCCN inn bgn cap_cmim w=36u l=36u
XRGN vbg bgn vss rppd w=0.5u l=192u
XMSN inn sgn snn vss sg13_lv_nmos w=16u l=0.5u ng=4
XRSN snn vss vss rppd w=4u l=3.2u

* wire loads inside the block, estimated until it is drawn
XWGP g1p vss cparasitic c=10f                            $ M1 gate to RB and MB drain
XWGN g1n vss cparasitic c=10f
XWBP bgp vss cparasitic c=5f                             $ Cc to MB gate
XWBN bgn vss cparasitic c=5f
.ends acg
