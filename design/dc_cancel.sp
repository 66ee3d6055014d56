* dc_cancel: rc pre-filter, nmos pair into diode masters of the input sinks, pmos sources
* held by a common-mode loop so that the masters carry a mirrored current
* Loop: OUTP-OUTN -> pair -> masters -> sinks (x15) -> IN current -> Zt -> OUTP-OUTN.
* The pair's whole signal current lands in the masters, whose conductance is a small part
* of the pair's gm, so the gain to the sink gates is high: L0 near 16 fast and 39 slow at
* tt. The slow range's higher L0 is taken by the dominant pole, so range is not used.
.subckt dc_cancel senp senn sgp sgn fp fn range vbn vbp vdd vss

* pre-filter, 1.6 MHz: keeps the data swing off the pair, a decade above the loop's crossing
XRFP1 senp rfp1 vss rppd w=0.5u l=32u                      $ 50 kohm in three strips, as drawn
XRFP2 rfp1 rfp2 vss rppd w=0.5u l=32u
XRFP3 rfp2 fp vss rppd w=0.5u l=32u
XRFN1 senn rfn1 vss rppd w=0.5u l=32u
XRFN2 rfn1 rfn2 vss rppd w=0.5u l=32u
XRFN3 rfn2 fn vss rppd w=0.5u l=32u
XCFP1 fp vss cap_cmim w=25.46u l=25.46u                    $ 2 pF in two units, a 36 um square's area
XCFP2 fp vss cap_cmim w=25.46u l=25.46u
XCFN1 fn vss cap_cmim w=25.46u l=25.46u
XCFN2 fn vss cap_cmim w=25.46u l=25.46u

* pair; OUTP high draws more from dsn and less from dsp, so the p-side master and sink
* carry more, M1 on the signal half takes more through RD, X falls and OUTP falls back
XMAP dsn fp tail vss sg13_lv_nmos w=48u l=0.5u ng=8        $ 3 uA/um, weak inversion: VGS low enough for a tail 0.19 V above ground at ss_cold; sigma VT 0.8 mV
XMAN dsp fn tail vss sg13_lv_nmos w=48u l=0.5u ng=8
XT tail vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=12        $ 3 x its line's diode: 0.3 mA
XSP dsp vg vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24         $ 170 uA: pair half 150 + master 20; wide, so that it stays saturated with the lit master's shift at ss_cold
XSN dsn vg vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24

* level shift: the master's 20 uA in 11 kohm holds the pair's drain 0.22 V above the
* master, which sits at one VGS; without it the pair leaves saturation at ff_cold
XLP dsp dp vss rppd w=0.5u l=20u                           $ 11 kohm
XLN dsn dn vss rppd w=0.5u l=20u

* diode masters at 20 uA, 1/15 of the sinks (30 um, 7.5 um wide degeneration) at 0.3 mA
XDP dp dp sdp vss sg13_lv_nmos w=2u l=0.5u                 $ sink width / 15, same length and density
XDN dn dn sdn vss sg13_lv_nmos w=2u l=0.5u
XRDP sdp vss vss rppd w=0.5u l=2.5u                        $ sink's resistor at 1/15 of its width: 30 mV, as in the sink
XRDN sdn vss vss rppd w=0.5u l=2.5u

* common-mode loop: the masters' mean against a replica master at 20 uA. It senses the
* masters themselves, not the shifted drains: a master that the pair starves loses its
* shift too, and a loop that sensed the drains then ran in a slow relaxation at power-up.
XPR vref vbp vdd vdd sg13_lv_pmos w=3.2u l=1u              $ pmos unit / 5: 20 uA
XDR vref vref sdr vss sg13_lv_nmos w=2u l=0.5u             $ replica of a master
XRDR sdr vss vss rppd w=0.5u l=2.5u
XCA1 ca dp ct vss sg13_lv_nmos w=10u l=0.5u ng=2           $ four-input pair: dp and dn
XCA2 ca dn ct vss sg13_lv_nmos w=10u l=0.5u ng=2           $ against the replica, twice; wide for a low VGS at the masters' level
XCB1 vg vref ct vss sg13_lv_nmos w=10u l=0.5u ng=2
XCB2 vg vref ct vss sg13_lv_nmos w=10u l=0.5u ng=2
XCT ct vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2           $ half its line's diode: 50 uA
XCLA ca ca vdd vdd sg13_lv_pmos w=8u l=0.5u                $ mirror load; masters high pull vg up
XCLB vg ca vdd vdd sg13_lv_pmos w=8u l=0.5u
XCC vg vdd cap_cmim w=26u l=26u                            $ 1 pF: the common-mode loop's dominant pole

* dominant pole at the sink gates: 1.25 Mohm each and 10 pF floating between them (20 pF
* differential a side): 25 us, 6.4 kHz; closed-loop corner L0 x 6.4 kHz, 400 kHz at the
* highest L0 (slow range, ff_cold). The common mode sees only the sinks' gates and
* wiring, so it settles fast at power-up.
* each 1.25 Mohm bar in twenty 120 um strips, as drawn: the rppd model puts a strip's body
* capacitance at its ends, so the strips spread the bar's 0.2 pF along it, which delays the
* loop by about 6 deg near its 0.4 MHz crossing (slow range, ff_cold); one 2400 um device
* would put it all at dp and sgp
XRP1 dp rp1 vss rppd w=0.5u l=120u                         $ 62.4 kohm a strip
XRP2 rp1 rp2 vss rppd w=0.5u l=120u
XRP3 rp2 rp3 vss rppd w=0.5u l=120u
XRP4 rp3 rp4 vss rppd w=0.5u l=120u
XRP5 rp4 rp5 vss rppd w=0.5u l=120u
XRP6 rp5 rp6 vss rppd w=0.5u l=120u
XRP7 rp6 rp7 vss rppd w=0.5u l=120u
XRP8 rp7 rp8 vss rppd w=0.5u l=120u
XRP9 rp8 rp9 vss rppd w=0.5u l=120u
XRP10 rp9 rp10 vss rppd w=0.5u l=120u
XRP11 rp10 rp11 vss rppd w=0.5u l=120u
XRP12 rp11 rp12 vss rppd w=0.5u l=120u
XRP13 rp12 rp13 vss rppd w=0.5u l=120u
XRP14 rp13 rp14 vss rppd w=0.5u l=120u
XRP15 rp14 rp15 vss rppd w=0.5u l=120u
XRP16 rp15 rp16 vss rppd w=0.5u l=120u
XRP17 rp16 rp17 vss rppd w=0.5u l=120u
XRP18 rp17 rp18 vss rppd w=0.5u l=120u
XRP19 rp18 rp19 vss rppd w=0.5u l=120u
XRP20 rp19 sgp vss rppd w=0.5u l=120u
XRN1 dn rn1 vss rppd w=0.5u l=120u
XRN2 rn1 rn2 vss rppd w=0.5u l=120u
XRN3 rn2 rn3 vss rppd w=0.5u l=120u
XRN4 rn3 rn4 vss rppd w=0.5u l=120u
XRN5 rn4 rn5 vss rppd w=0.5u l=120u
XRN6 rn5 rn6 vss rppd w=0.5u l=120u
XRN7 rn6 rn7 vss rppd w=0.5u l=120u
XRN8 rn7 rn8 vss rppd w=0.5u l=120u
XRN9 rn8 rn9 vss rppd w=0.5u l=120u
XRN10 rn9 rn10 vss rppd w=0.5u l=120u
XRN11 rn10 rn11 vss rppd w=0.5u l=120u
XRN12 rn11 rn12 vss rppd w=0.5u l=120u
XRN13 rn12 rn13 vss rppd w=0.5u l=120u
XRN14 rn13 rn14 vss rppd w=0.5u l=120u
XRN15 rn14 rn15 vss rppd w=0.5u l=120u
XRN16 rn15 rn16 vss rppd w=0.5u l=120u
XRN17 rn16 rn17 vss rppd w=0.5u l=120u
XRN18 rn17 rn18 vss rppd w=0.5u l=120u
XRN19 rn18 rn19 vss rppd w=0.5u l=120u
XRN20 rn19 sgn vss rppd w=0.5u l=120u
* 10 pF floating in eight 29 um units, two anti-parallel halves: sgp and sgn each carry four
* bottom plates, so that both see the same plate capacitance to the substrate
XCFA1 sgp sgn cap_cmim w=29u l=29u
XCFA2 sgp sgn cap_cmim w=29u l=29u
XCFA3 sgp sgn cap_cmim w=29u l=29u
XCFA4 sgp sgn cap_cmim w=29u l=29u
XCFB1 sgn sgp cap_cmim w=29u l=29u
XCFB2 sgn sgp cap_cmim w=29u l=29u
XCFB3 sgn sgp cap_cmim w=29u l=29u
XCFB4 sgn sgp cap_cmim w=29u l=29u
.ends dc_cancel
