* tia_core: two resistively loaded nmos pairs, cross-coupled shunt feedback rf
.subckt tia_core inp inn outp outn range vbn vdd vss

* stage 1
XM1P an inp t1 vss sg13_lv_nmos w=48u l=0.13u ng=8         $ 10 uA/um: gm/Id near 12, gm near 6 mS, Cgs on X near 60 fF
XM1N ap inn t1 vss sg13_lv_nmos w=48u l=0.13u ng=8
XR1P vdd an vss rppd w=2u l=4.6u                             $ 0.6 kohm: 0.3 V drop, sets stage-2 input cm
XR1N vdd ap vss rppd w=2u l=4.6u
XT1 t1 vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=20          $ 10 x the bias unit: 1.0 mA

* stage 2
XM2P outp an t2 vss sg13_lv_nmos w=64u l=0.13u ng=16        $ 11 uA/um: gm near 8 mS
XM2N outn ap t2 vss sg13_lv_nmos w=64u l=0.13u ng=16
XR2P vdd outp vss rppd w=2u l=3.6u                           $ 0.48 kohm: Y sits 64 mV above X at tt, headroom for the buffer tail at ss_cold; about 25 uA of DC flows in the fast rf
XR2N vdd outn vss rppd w=2u l=3.6u
XT2 t2 vbn vss vss sg13_lv_nmos w=56u l=0.5u ng=28          $ 14 x: 1.4 mA

* feedback: slow rf always in, fast branch in parallel through pmos switches
XRFSP outp inn vss rppd w=1u l=33u                           $ 8.6 kohm slow: 68 dBohm aim
XRFSN outn inp vss rppd w=1u l=33u
XRFAP outp fap vss rppd w=1u l=13.8u                         $ 3.6 kohm branch: 8.6k || (3.6k + switch) near 2.6 kohm
XRFAN outn fan vss rppd w=1u l=13.8u
XSWP fap rangeb inn vdd sg13_lv_pmos w=8u l=0.13u ng=2       $ on at vsg 0.85 V: below 0.2 kohm
XSWN fan rangeb inp vdd sg13_lv_pmos w=8u l=0.13u ng=2

* range decode: two static inverters
XI1N rangen range vss vss sg13_lv_nmos w=1u l=0.13u
XI1P rangen range vdd vdd sg13_lv_pmos w=2u l=0.13u
XI2N rangeb rangen vss vss sg13_lv_nmos w=1u l=0.13u
XI2P rangeb rangen vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire loads inside the block, estimated until it is drawn
XWAN an vss cparasitic c=15f                             $ stage 1 drain to stage 2 gate
XWAP ap vss cparasitic c=15f
XWFP fap vss cparasitic c=5f                             $ fast rf to its switch
XWFN fan vss cparasitic c=5f
.ends tia_core
