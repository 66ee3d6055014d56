daulux input of the ACG, fast range: input conductance and pole, boost gain, M1's current
* With 1 A AC into IN, Z = V(IN) is the input impedance that the photodiode current sees,
* its 0.5 pF included. At 30 MHz, above the DC loop and the boost's coupling corner,
* 1/Z is gin = gm1 (1 + gm_B R_B) plus the junctions' small share. The input pole f1 is
* where |Z| falls 3 dB below that value: G / (2 pi C_IN) for a plain RC, and the true
* corner where the boost's own lag makes the input partly inductive.
* In the same run, gm_B R_B is the boost's gain from MB's gate to M1's gate at 30 MHz,
* |v(g1p)/v(bgp)|. M1's current is read from the RD drop, (V(vda) - V(X)) / RD at the
* operating point (vda: the ACG's filtered rail from the bias block),
* with RD's value at the corner from a replica: a lone rppd of RD's size
* with a bench source across it. That is RD's current: M1's drain current less the DC
* current that the Rf pair feeds into X where Y sits above X (23 uA, 6%, at tt).
* Only node voltages and source currents are read, so the figures hold on the extracted acg,
* whose devices are renumbered (design review R10).
* Prints gin_ms, f1_ghz, gmb_rb_30m (gm_B R_B), rd_ohm (the replica) and ird_ua (RD's current).
* Run by the stab_acg bench after its loop gain.
.include world.inc
.include dut_nodeset.inc
.include ../design/daulux.sp
.param iac=1
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux
* RD's replica: the kit's rppd, RD's size and body, 0.4 V across it as RD has at tt
xrdcopy rdcopy 0 0 rppd w=2u l=7.7u
vrdcopy rdcopy 0 dc 0.4
.control
op
let rd_ohm = v(rdcopy)/(-i(vrdcopy))
let ird_ua = 1e6*(v(xdut.vda) - v(xdut.xp))/rd_ohm
print rd_ohm ird_ua
ac dec 100 10meg 50g
let zin = mag(v(in))
meas ac zmid find zin at=30meg > /dev/null
let zcorner = zmid/sqrt(2)
meas ac f1 when zin=$&zcorner fall=1 from=30meg > /dev/null
let boost = mag(v(xdut.xacg.g1p)/v(xdut.xacg.bgp))
meas ac gmb_rb_30m find boost at=30meg > /dev/null
let gin_ms = 1e3/zmid
let f1_ghz = f1/1e9
print gin_ms f1_ghz gmb_rb_30m
.endc
.end
