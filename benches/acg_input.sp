daulux input pole of the ACG, fast range
* With 1 A AC into IN, Z = V(IN) is the input impedance that the photodiode current sees,
* its 0.5 pF included. At 30 MHz, above the DC loop and the boost's coupling corner,
* 1/Z is gin = gm1 (1 + gm_B R_B) plus the junctions' small share. The input pole f1 is
* where |Z| falls 3 dB below that value: G / (2 pi C_IN) for a plain RC, and the true
* corner where the boost's own lag makes the input partly inductive.
* Run by the stab_acg bench after its loop gain.
.include world.inc
.include ../design/daulux.sp
.param iac=1
xdut IN IDUM OUTP OUTN RANGE IBIAS VDD 0 daulux
.control
op
ac dec 100 10meg 50g
let zin = mag(v(in))
meas ac zmid find zin at=30meg > /dev/null
let zcorner = zmid/sqrt(2)
meas ac f1 when zin=$&zcorner fall=1 from=30meg > /dev/null
let gin_ms = 1e3/zmid
let f1_ghz = f1/1e9
print gin_ms f1_ghz
.endc
.end
