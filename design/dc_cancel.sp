* dc_cancel: rc pre-filter, folded nmos pair, diode masters of the input sinks
.subckt dc_cancel senp senn sgp sgn range vbn vbp vdd vss

* pre-filter
XRFP senp fp vss rppd w=0.5u l=96u b=5                     $ 50 kohm into 2 pF: 1.6 MHz
XRFN senn fn vss rppd w=0.5u l=96u b=5
XCFP fp vss cap_cmim w=36u l=36u
XCFN fn vss cap_cmim w=36u l=36u

* pair; outp high draws the n-side master down, so the p-side sink takes more
XMAP dn fp tail vss sg13_lv_nmos w=4u l=1u                  $ long: low offset, gm near 0.4 mS
XMAN dp fn tail vss sg13_lv_nmos w=4u l=1u
XT tail vbn vss vss sg13_lv_nmos w=2u l=2.5u                $ unit width, 5 x length: about 20 uA
XSP dp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2              $ half the pmos unit: 50 uA each side
XSN dn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* diode masters, 1/10 of the sinks
XDP dp dp sdp vss sg13_lv_nmos w=0.8u l=0.5u                $ 40 uA: sink w/10, same density
XDN dn dn sdn vss sg13_lv_nmos w=0.8u l=0.5u
XRDP sdp vss vss rppd w=0.5u l=3.9u                         $ 2 kohm: 10 x the sink degeneration
XRDN sdn vss vss rppd w=0.5u l=3.9u

* dominant rc at the sink gates
XRP dp sgp vss rppd w=0.5u l=192u b=11                     $ 100 kohm
XRN dn sgn vss rppd w=0.5u l=192u b=11
XCP sgp vss cap_cmim w=60u l=60u                           $ 5.4 pF: 0.54 us, first cut
XCN sgn vss cap_cmim w=60u l=60u
.ends dc_cancel
