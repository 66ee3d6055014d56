* bias: the IBIAS diode, a pmos master, one decoupled line per block, and the ACG's filtered rail
* Each line's diode runs at the density and finger width of the tails it feeds, so the ratio is
* the finger count (narrow fingers carry less per um). The tail lines run at 5 to 6 uA/um (VDSAT 0.13 to 0.14 V at ss_cold), which keeps
* every tail 50 mV above its VDSAT with the 0.19 to 0.2 V that 1.08 V leaves them.
* pmos unit: 16 um / 1 um at 100 uA.
.subckt bias ibias vbc vbb vbd vbg vbp vda vdd vss

* reference, 100 uA from the pin
XD0 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2        $ 25 uA/um
XC0 ibias vss cap_cmim w=20u l=20u                           $ 0.6 pF: the pin's line quiet

* pmos master
XMP vbp ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2          $ 100 uA into the pmos diode
XPP vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4             $ pmos unit
XCP vdd vbp cap_cmim w=20u l=20u                             $ vbp rides on VDD

* core tails
XPC vbc vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XDC vbc vbc vss vss sg13_lv_nmos w=20u l=0.5u ng=2          $ 5 uA/um in 10 um fingers, as the core tails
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
* ratio is 7.7 for 0.25 mA in MB
XPG vbg vbp vdd vdd sg13_lv_pmos w=4u l=1u                   $ pmos unit / 4: 25 uA
XDG vbg vbg vss vss sg13_lv_nmos w=10.4u l=0.26u ng=2        $ MB / 7.7
XCG vbg vss cap_cmim w=20u l=20u

* the ACG's rail: RB and RD reach VDD through 10 ohm with 40 pF of gate capacitance below it,
* a 400 MHz low-pass. The boost turns supply ripple at G1 into input current through the
* photodiode and dummy capacitances, which rises with frequency; a mismatch of the halves makes
* it differential (design review C5). 1.1 mA through 10 ohm costs X and G1 11 mV.
XRA vdd vda vss rsil w=10u l=14u                             $ 10 ohm in 1.4 squares of rsil
XCA vss vda vss vss sg13_lv_nmos w=800u l=4u ng=80           $ 40 pF at 12.6 fF/um2 in inversion; 4 um fingers keep the channel's RC near 60 ps
.ends bias
