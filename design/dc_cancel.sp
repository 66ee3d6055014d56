* dc_cancel: rc pre-filter, nmos pair into diode masters of the input sinks, pmos sources
* held by a common-mode loop so that the masters carry a mirrored current
* Loop: OUTP-OUTN -> pair -> masters -> sinks (x20) -> IN current -> Zt -> OUTP-OUTN.
* The pair's whole signal current lands in the masters, whose conductance is 1/18 of the
* pair's gm: gain near 18 to the sink gates, L0 near 23 fast and 50 slow at tt. The slow
* range's higher L0 is taken by the dominant pole, so range is not used by this first cut.
.subckt dc_cancel senp senn sgp sgn range vbn vbp vdd vss

* pre-filter, 1.6 MHz: keeps the data swing off the pair, a decade above the loop's crossing
XRFP senp fp vss rppd w=0.5u l=96u                         $ 50 kohm
XRFN senn fn vss rppd w=0.5u l=96u
XCFP fp vss cap_cmim w=36u l=36u                           $ 2 pF
XCFN fn vss cap_cmim w=36u l=36u

* pair; OUTP high draws more from dn and less from dp, so the p-side master and sink
* carry more, M1 on the signal half takes more through RD, X falls and OUTP falls back
XMAP dn fp tail vss sg13_lv_nmos w=32u l=1u ng=4            $ 4.5 uA/um: gm near 1.6 mS, sigma VT 0.7 mV
XMAN dp fn tail vss sg13_lv_nmos w=32u l=1u ng=4
XT tail vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=6          $ 3 x the bias unit: 0.3 mA
XSP dp vg vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12           $ 170 uA: pair half 150 + master 20; wide for a low VSG
XSN dn vg vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12

* diode masters at 20 uA, 1/20 of the sinks (16 um, 0.2 kohm) at 0.4 mA
XDP dp dp sdp vss sg13_lv_nmos w=0.8u l=0.5u                $ sink width / 20, same length and density
XDN dn dn sdn vss sg13_lv_nmos w=0.8u l=0.5u
XRDP sdp vss vss rppd w=0.5u l=8u                           $ 4.2 kohm: 20 x the sink degeneration
XRDN sdn vss vss rppd w=0.5u l=8u

* common-mode loop: the masters' mean against a replica master at 20 uA
XPR vref vbp vdd vdd sg13_lv_pmos w=3.2u l=1u               $ pmos unit / 5: 20 uA
XDR vref vref sdr vss sg13_lv_nmos w=0.8u l=0.5u            $ replica of a master
XRDR sdr vss vss rppd w=0.5u l=8u
XCA1 ca dp ct vss sg13_lv_nmos w=2u l=0.5u                  $ four-input pair: dp and dn
XCA2 ca dn ct vss sg13_lv_nmos w=2u l=0.5u                  $ against the replica, twice
XCB1 vg vref ct vss sg13_lv_nmos w=2u l=0.5u
XCB2 vg vref ct vss sg13_lv_nmos w=2u l=0.5u
XCT ct vbn vss vss sg13_lv_nmos w=2u l=0.5u                 $ half the bias unit: 50 uA
XCLA ca ca vdd vdd sg13_lv_pmos w=4u l=1u                   $ mirror load; masters high pull vg up
XCLB vg ca vdd vdd sg13_lv_pmos w=4u l=1u
XCC vg vdd cap_cmim w=26u l=26u                             $ 1 pF: the common-mode loop's dominant pole

* dominant pole at the sink gates: 1 Mohm each and 10 pF floating between them (20 pF
* differential a side): 20 us, 8 kHz; closed-loop corner L0 x 8 kHz <= 0.5 MHz. The
* common mode sees only the sinks' gates and wiring, so it settles fast at power-up.
XRP dp sgp vss rppd w=0.5u l=1920u                         $ 1 Mohm
XRN dn sgn vss rppd w=0.5u l=1920u
XCF sgp sgn cap_cmim w=82u l=82u                           $ 10 pF floating

* wire loads inside the block, estimated until it is drawn
XWDP dp vss cparasitic c=5f
XWDN dn vss cparasitic c=5f
.ends dc_cancel
