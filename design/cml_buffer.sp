* cml_buffer: nmos pair, rppd loads, mirrored tail
.subckt cml_buffer inp inn outp outn vbn vdd vss
XMP outn inp tail vss sg13_lv_nmos w=120u l=0.13u ng=24     $ 20 uA/um: gm near 24 mS, 0.15 pF gate, half of it seen differentially
XMN outp inn tail vss sg13_lv_nmos w=120u l=0.13u ng=24
XRP vdd outp vss rppd w=4u l=3u                              $ 0.2 kohm: 40 ohm with the 50 ohm half load, gain near 0.9
XRN vdd outn vss rppd w=4u l=3u
XT tail vbn vss vss sg13_lv_nmos w=192u l=0.5u ng=48         $ 48 x the bias unit: 4.8 mA

* wire load inside the block, estimated until it is drawn
XWT tail vss cparasitic c=20f                            $ the wide pair's common source
.ends cml_buffer
