* tia_core: two resistively loaded nmos pairs, cross-coupled shunt feedback rf
* drawn in layout/tia_core.tcl: each pair a cross-quad with dummy fingers at the row ends
* (every terminal on vss), the halves' wiring mirrored; each resistor two rppd bars in
* parallel (same l, half the width each). Its wiring comes from the extracted layout.
.subckt tia_core inp inn outp outn range vbn vdd vss

* stage 1
XM1P an inp t1 vss sg13_lv_nmos w=48u l=0.13u ng=8         $ 10 uA/um: gm/Id near 12, gm near 6 mS, Cgs on X near 60 fF
XM1N ap inn t1 vss sg13_lv_nmos w=48u l=0.13u ng=8
XR1PA vdd an vss rppd w=1u l=4.6u                            $ 2 bars of 1.2 kohm: 0.6 kohm, 0.3 V drop, sets stage-2 input cm
XR1PB vdd an vss rppd w=1u l=4.6u
XR1NA vdd ap vss rppd w=1u l=4.6u
XR1NB vdd ap vss rppd w=1u l=4.6u
XT1 t1 vbn vss vss sg13_lv_nmos w=200u l=0.5u ng=20         $ 10 x its line's diode (20 um at 100 uA, 5 uA/um): 1.0 mA, VDSAT 0.13 V at ss_cold
XD1L vss vss vss vss sg13_lv_nmos w=6u l=0.13u               $ dummy fingers at the row ends
XD1R vss vss vss vss sg13_lv_nmos w=6u l=0.13u

* stage 2
XM2P outp an t2 vss sg13_lv_nmos w=64u l=0.13u ng=16        $ 11 uA/um: gm near 8 mS
XM2N outn ap t2 vss sg13_lv_nmos w=64u l=0.13u ng=16
XR2PA vdd outp vss rppd w=1u l=3.3u                          $ 2 bars: 0.44 kohm, a 0.27 V drop at ss_cold leaves Y high enough for the buffer's tail
XR2PB vdd outp vss rppd w=1u l=3.3u
XR2NA vdd outn vss rppd w=1u l=3.3u
XR2NB vdd outn vss rppd w=1u l=3.3u
XT2 t2 vbn vss vss sg13_lv_nmos w=280u l=0.5u ng=28         $ 14 x its line's diode: 1.4 mA
XD2L vss vss vss vss sg13_lv_nmos w=4u l=0.13u               $ dummy fingers at the row ends
XD2R vss vss vss vss sg13_lv_nmos w=4u l=0.13u

* feedback: slow rf always in, fast branch in parallel through pmos switches
XRFSPA outp inn vss rppd w=0.5u l=38.4u                      $ 2 bars: about 10 kohm slow, zt_slow 1.9 dB over its limit at ss_hot with bcs resistors
XRFSPB outp inn vss rppd w=0.5u l=38.4u
XRFSNA outn inp vss rppd w=0.5u l=38.4u
XRFSNB outn inp vss rppd w=0.5u l=38.4u
XRFAPA outp fap vss rppd w=0.5u l=9u                         $ 2 bars: with the slow rf about 2.0 kohm in the fast range, set for bw_fast at ss_hot with the extracted core and the overload mode's devices
XRFAPB outp fap vss rppd w=0.5u l=9u
XRFANA outn fan vss rppd w=0.5u l=9u
XRFANB outn fan vss rppd w=0.5u l=9u
XCFP fap outp cap_cmim w=2.2u l=2.0u                        $ about 7 fF: a zero in the fast feedback near 11 GHz holds fast-range peaking under 3 dB at the cold crossings; top plate on fap, bottom plate (the larger parasitic) on the low-impedance output
XCFN fan outn cap_cmim w=2.2u l=2.0u
XSWP fap rangeb inn vdd sg13_lv_pmos w=8u l=0.13u ng=2       $ on at vsg 0.85 V: below 0.2 kohm
XSWN fan rangeb inp vdd sg13_lv_pmos w=8u l=0.13u ng=2

* range decode: two static inverters
XI1N rangen range vss vss sg13_lv_nmos w=1u l=0.13u
XI1P rangen range vdd vdd sg13_lv_pmos w=2u l=0.13u
XI2N rangeb rangen vss vss sg13_lv_nmos w=1u l=0.13u
XI2P rangeb rangen vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends tia_core
