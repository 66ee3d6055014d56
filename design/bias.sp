* bias: ibias diode, a pmos master, and one decoupled line per block
.subckt bias ibias vbc vbb vbd vbg vbp vdd vss

* reference, 100 uA
XD0 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u             $ nmos unit: 2 um at 100 uA
XC0 ibias vss cap_cmim w=20u l=20u

* pmos master
XMP vbp ibias vss vss sg13_lv_nmos w=2u l=0.5u
XPP vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4             $ pmos unit at 100 uA
XCP vdd vbp cap_cmim w=20u l=20u

* core tails
XPC vbc vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XDC vbc vbc vss vss sg13_lv_nmos w=2u l=0.5u
XCC vbc vss cap_cmim w=20u l=20u

* buffer tail
XPB vbb vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XDB vbb vbb vss vss sg13_lv_nmos w=2u l=0.5u
XCB vbb vss cap_cmim w=20u l=20u

* dc_cancel tail
XPD vbd vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XDD vbd vbd vss vss sg13_lv_nmos w=2u l=0.5u
XCD vbd vss cap_cmim w=20u l=20u

* boost device bias, 25 uA into MB w/8
XPG vbg vbp vdd vdd sg13_lv_pmos w=4u l=1u                   $ pmos unit/4
XDG vbg vbg vss vss sg13_lv_nmos w=5u l=0.26u                $ MB/8: 0.2 mA in MB
XCG vbg vss cap_cmim w=20u l=20u
.ends bias
