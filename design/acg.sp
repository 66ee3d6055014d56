* acg: common-gate input with gm_B R_B boost, both halves in one cell
.subckt acg inp inn outp outn sgp sgn vbg vdd vss

* signal half
XM1P outp g1p inp vss sg13_lv_nmos w=40u l=0.13u ng=8      $ 9.5 uA/um at 0.38 mA: gm1 near 5 mS, Cgs1 about 45 fF
XRDP vdd outp vss rppd w=2u l=7.7u                        $ 1.0 kohm: 0.33 V drop at tt, A x RD sets the slow-range Zt
XMBP g1p bgp vss vss sg13_lv_nmos w=40u l=0.26u ng=8      $ 5 uA/um: gm/Id near 17, gate area 10 um2 for matching
XRBP vdd g1p vss rppd w=2u l=7.3u                         $ 0.95 kohm at 0.2 mA: 0.19 V drop, gm_B R_B near 3
XCCP inp bgp cap_cmim w=36u l=36u                         $ 1.9 pF with 100 kohm: 0.8 MHz coupling corner
XRGP vbg bgp vss rppd w=0.5u l=192u                  $ 100 kohm dc feed from vbg
XMSP inp sgp snp vss sg13_lv_nmos w=8u l=0.5u ng=2        $ sink, long and dense to keep its gm low
XRSP snp vss vss rppd w=2u l=1.6u                         $ 0.2 kohm degeneration: sink gm_eff halves

* dummy half
XM1N outn g1n inn vss sg13_lv_nmos w=40u l=0.13u ng=8
XRDN vdd outn vss rppd w=2u l=7.7u
XMBN g1n bgn vss vss sg13_lv_nmos w=40u l=0.26u ng=8
XRBN vdd g1n vss rppd w=2u l=7.3u
XCCN inn bgn cap_cmim w=36u l=36u
XRGN vbg bgn vss rppd w=0.5u l=192u
XMSN inn sgn snn vss sg13_lv_nmos w=8u l=0.5u ng=2
XRSN snn vss vss rppd w=2u l=1.6u
.ends acg
