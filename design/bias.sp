* bias: the IBIAS diode, a pmos master, one decoupled line per block, and the ACG's filtered rail
* Each line's diode runs at the density and finger width of the tails it feeds, so the ratio is
* the finger count (narrow fingers carry less per um). The tail lines run at 5 to 6 uA/um (VDSAT 0.13 to 0.14 V at ss_cold), which keeps
* every tail 50 mV above its VDSAT with the 0.19 to 0.2 V that 1.08 V leaves them.
* pmos unit: 16 um / 1 um at 100 uA.
.subckt bias ibias vbc vbb vbd vbg vbp vda vcas vdd vss

* reference, 100 uA from the pin
XD0 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2        $ 25 uA/um
XC0 ibias vss cap_cmim w=20u l=20u                           $ 0.6 pF: the pin's line quiet

* pmos master
XMP vbp ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2          $ 100 uA into the pmos diode
XPP vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4             $ pmos unit
XCP vdd vbp cap_cmim w=20u l=20u                             $ vbp rides on VDD

* core tails from a PTAT reference: n UT ln 4 over an rppd resistor, about 4 uA a branch in
* weak inversion. The core's gain falls with temperature at a fixed current and its peaking
* rises at the cold, high-supply corners; a current that follows T / R gives the hot corners
* 1.4 times the cold ones' current. The cascodes hold MB's drain at MA's, so the current
* does not follow the supply.
XQMA vn vn vss vss sg13_lv_nmos w=50u l=1u ng=10             $ 0.08 uA/um: weak inversion
XQCA vcq vcq vn vss sg13_lv_nmos w=10u l=0.5u ng=2
XQMB md vn sr vss sg13_lv_nmos w=200u l=1u ng=40             $ 4 x MA
XQCB vpt vcq md vss sg13_lv_nmos w=10u l=0.5u ng=2
XQR sr vss vss rppd w=0.5u l=18.08u                          $ 9.4 kohm: 36 mV at 4 uA
XQPA vpt vpt vdd vdd sg13_lv_pmos w=4u l=2u
XQPB vcq vpt vdd vdd sg13_lv_pmos w=4u l=2u
XQC vdd vpt cap_cmim w=20u l=20u

* start-up: a copy of the reference against a weak pull-down; at zero current st falls and
* XQPK feeds the nmos side. Running, the copy holds st at the rail and XQPK is off
XQPX st vpt vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XQNX st vdd vss vss sg13_lv_nmos w=0.3u l=50u                $ under 1 uA
XQPK vcq st vdd vdd sg13_lv_pmos w=1u l=1u

* core tails: 28 copies, about 120 uA at tt into the tails' diode; 32 put the buffer tail 3 mV inside
* triode at ss_cold, where the core's larger drop lowers Y
XPC vbc vpt vdd vdd sg13_lv_pmos w=112u l=2u ng=28
XDC vbc vbc vss vss sg13_lv_nmos w=20u l=0.5u ng=2          $ 6 uA/um at tt in 10 um fingers, as the core tails
XCC vbc vss cap_cmim w=20u l=20u

* buffer tail
XPB vbb vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XDB vbb vbb vss vss sg13_lv_nmos w=16u l=0.5u ng=2          $ 6.25 uA/um in 8 um fingers, as the buffer tail
XCB vbb vss cap_cmim w=20u l=20u

* dc_cancel tails
XPD vbd vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XDD vbd vbd vss vss sg13_lv_nmos w=16u l=0.5u ng=4          $ 6.25 uA/um
XCD vbd vss cap_cmim w=20u l=20u

* boost device bias: 25 uA into a copy of MB. MB sits at 0.85 V of VDS and the diode at
* 0.45 V; the short device's output conductance gives MB 1.3 x the width ratio, so the
* ratio is 11.5 for 0.375 mA in MB
XPG vbg vbp vdd vdd sg13_lv_pmos w=4u l=1u                   $ pmos unit / 4: 25 uA
XDG vbg vbg vss vss sg13_lv_nmos w=6.94u l=0.26u ng=2        $ MB / 11.5
XCG vbg vss cap_cmim w=20u l=20u

* the ACG's rail: RB and RD reach VDD through 13 ohm with 40 pF of gate capacitance below it,
* a 300 MHz low-pass. The boost turns supply ripple at G1 into input current through the
* photodiode and dummy capacitances, which rises with frequency; a mismatch of the halves makes
* it differential (design review C5). 1.1 mA through 13 ohm costs X and G1 15 mV; in the
* overload mode the dump's current flows here too. At 10 ohm (four strips) the worst sample's
* supply gain read 0.054 V/V at ff_cold with every leaf drawn, over the margin's 0.05
XRA1 vdd vda vss rsil w=10u l=56u                            $ 13 ohm in three strips of 5.6 squares, 30 um wide in all: 3.5 mA at most, 0.12 mA/um
XRA2 vdd vda vss rsil w=10u l=56u
XRA3 vdd vda vss rsil w=10u l=56u
XCA vss vda vss vss sg13_lv_nmos w=800u l=4u ng=80           $ 40 pF at 12.6 fF/um2 in inversion; 4 um fingers keep the channel's RC near 60 ps

* the ACG cascodes' gates: the rail again, filtered at 320 kHz. On the rail itself, d1 followed
* its ripple and M1's output conductance turned it into current, made differential by M1's
* mismatch (0.013 V/V of supply gain in the worst samples)
XRCS vda vcas vss rppd w=0.5u l=192u                         $ 100 kohm; the gates draw no current
XCCS1 vcas vss cap_cmim w=29u l=29u                          $ 5 pF in four units, at most 30 um a unit; a mos gate's leakage,
XCCS2 vcas vss cap_cmim w=29u l=29u                          $ 0.4 uA at ff_cold, dropped 44 mV across the 100 kohm
XCCS3 vcas vss cap_cmim w=29u l=29u
XCCS4 vcas vss cap_cmim w=29u l=29u
.ends bias
