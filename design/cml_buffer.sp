* cml_buffer: nmos pair, rppd loads, mirrored tail
.subckt cml_buffer inp inn outp outn vbn vdd vss
XMP outn inp tail vss sg13_lv_nmos w=80u l=0.13u ng=16      $ 22 uA/um: 0.1 pF input, gm near 14 mS
XMN outp inn tail vss sg13_lv_nmos w=80u l=0.13u ng=16
XRP vdd outp vss rppd w=4u l=3u                              $ 0.2 kohm: with 50 ohm half load, gain near 0.55
XRN vdd outn vss rppd w=4u l=3u
XT tail vbn vss vss sg13_lv_nmos w=72u l=0.5u ng=36          $ 36 x the bias unit: 3.6 mA
.ends cml_buffer
