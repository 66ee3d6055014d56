bias alone: the ACG rail's series resistance with its current drawn, and each line's current
* IBIAS 100 uA from a source with 1 Mohm across it, as the chain's pin. Each line drives
* devices like the ones it feeds in the chain: vbc the core's two tails, vbb the buffer's tail,
* vbd the DC loop's tails and the overload mode's 50 uA reference, vbp the pmos copies of both,
* vbg the boost devices' gates through their 100 kohm feeds, vcas the ACG's cascode gates. The
* rail vda sinks 3.5 mA: the ACG's 1.1 mA and the overload mode's dump, up to about 2.5 mA more.
* rail_ohm = (V(vdd) - V(vda)) / 3.5 mA: the rsil's 13 ohm and the metal from the vdd port to
* the vda port. A copy of the rsil beside the block carries the same current, and metal_ohm is
* what the block adds to it: the drawn wires and vias, and any error in the drawn rsil.
.include ../design/bias.sp
xdut IBIAS vbc vbb vbd vbg vbp vda vcas vdd 0 bias
vsupply vdd 0 dc {vdd}

* bias current pushed into the pin
ibias vdd IBIAS dc 100u
rbias vdd IBIAS 1meg

* core tails (10 and 14 x the line's diode), drains held near their level in the chain
vtail tail 0 dc 0.3
xt1 tail vbc 0 0 sg13_lv_nmos w=200u l=0.5u ng=20
xt2 tail vbc 0 0 sg13_lv_nmos w=280u l=0.5u ng=28

* buffer tail (48 x)
vbtail btail 0 dc 0.3
xtb btail vbb 0 0 sg13_lv_nmos w=768u l=0.5u ng=96

* DC loop's tail and common-mode tail, the overload mode's reference
vdtail dtail 0 dc 0.3
xtd dtail vbd 0 0 sg13_lv_nmos w=48u l=0.5u ng=12
xtc dtail vbd 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xtr dtail vbd 0 0 sg13_lv_nmos w=8u l=0.5u ng=2

* pmos copies on vbp: the DC loop's reference, the overload mode's comparator, pump and servo
vpdrain pdrain 0 dc 0.6
xpr pdrain vbp vdd vdd sg13_lv_pmos w=3.2u l=1u
xpth pdrain vbp vdd vdd sg13_lv_pmos w=4u l=1u
xpks pdrain vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=5
xpb pdrain vbp vdd vdd sg13_lv_pmos w=1.6u l=1u

* boost devices, each gate fed through 100 kohm
vbdrain bdrain 0 dc 0.6
xrgp vbg bgp 0 rppd w=0.5u l=192u
xmbp bdrain bgp 0 0 sg13_lv_nmos w=80u l=0.26u ng=16
xrgn vbg bgn 0 rppd w=0.5u l=192u
xmbn bdrain bgn 0 0 sg13_lv_nmos w=80u l=0.26u ng=16

* ACG cascodes
vcdrain cdrain 0 dc 0.75
vcsource csource 0 dc 0.3
xmcp cdrain vcas csource 0 sg13_lv_nmos w=30u l=0.13u ng=6
xmcn cdrain vcas csource 0 sg13_lv_nmos w=30u l=0.13u ng=6

* the ACG's rail, and the bench's own copy of its rsil
irail vda 0 dc 3.5m
xrref1 vdd vref 0 rsil w=10u l=56u
xrref2 vdd vref 0 rsil w=10u l=56u
xrref3 vdd vref 0 rsil w=10u l=56u
iref vref 0 dc 3.5m

.control
set num_threads=1
op
let rail_ohm = (v(vdd) - v(vda))/3.5e-3
let metal_ohm = abs(v(vref) - v(vda))/3.5e-3
let core_ma = -1e3*i(vtail)
let buffer_ma = -1e3*i(vbtail)
let dc_ua = -1e6*i(vdtail)
let vcas_mv = 1e3*v(vcas)
print metal_ohm rail_ohm
print core_ma buffer_ma dc_ua vcas_mv
.endc
.end
