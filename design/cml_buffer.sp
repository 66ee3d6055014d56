* cml_buffer: nmos pair, rppd loads, mirrored tail
.subckt cml_buffer inp inn outp outn vbn vdd vss
XMP outn inp tail vss sg13_lv_nmos w=120u l=0.13u ng=24     $ 17 uA/um: gm near 20 mS, 0.15 pF gate, half of it seen differentially
XMN outp inn tail vss sg13_lv_nmos w=120u l=0.13u ng=24
XRP vdd outp vss rppd w=6u l=4.63u                           $ 0.2 kohm: 40 ohm with the 50 ohm half load, gain near 0.8; output cm 0.65 V at ss_cold for the dc loop's pair
XRN vdd outn vss rppd w=6u l=4.63u                           $ 6 um wide: a long run's 3.3 mA at ff_cold needs its 17 head contacts (4 um: 11, 3.3 mA); 4.63 um keeps the resistance
XT tail vbn vss vss sg13_lv_nmos w=768u l=0.5u ng=96         $ 48 x its line's diode: 4.4 mA at tt, 3.5 mA at ss_cold
.ends cml_buffer
