* agc: the overload mode's control. It holds the DC loop's sink difference at a threshold above
* the specified average and turns the excess into the extra sink on IN and the dump behind M1.
* Level: replicas of the input sinks read at their gates (the difference is the average
* photocurrent the DC loop carries), against 25 uA (about 150 uA of average at 1/6 scale). A low-gm
* integrator drives vagc. Attack, in two steps: a comparator of IN against the dummy input drives the
* extra sink's gate within a few ns, and the DC loop's pre-filtered output, where the loop runs out,
* pumps charge into vagc within 1 us. Release: the integrator's slew, and a pump down where the
* loop runs out the other way.
* Drawn by layout/agc.tcl; each capacitor is repeated units of at most 30 um, as a cap_cmim unit is.
.subckt agc in idum sgp sgn fp fn vx vdump vdn vda vbg vbp vbn vdd vss

* level replicas, one 5 um finger of the sinks with 6 x their degeneration: (0.3 mA + or - d)/6
XLP err sgp slp vss sg13_lv_nmos w=5u l=0.5u
XRLP slp vss vss rppd w=1.25u l=2.5u                          $ 0.6 kohm
XLN ln sgn sln vss sg13_lv_nmos w=5u l=0.5u
XRLN sln vss vss rppd w=1.25u l=2.5u

* error: ln mirrored into err with the threshold, lp drawn out; 2.7 kohm to vref
XPL1 ln ln vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XPL2 err ln vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XPTH err vbp vdd vdd sg13_lv_pmos w=4u l=1u                   $ pmos unit / 4: 25 uA
XRA err vref vss rppd w=0.5u l=5.2u                          $ 2.7 kohm: 4.5 mV of error per 10 uA of average

* vref: a copy of ln's diode at 50 uA, so that at balance err sits at ln's level and both
* replicas and both mirror halves see the same drain voltage at every supply
XPR vref vref vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XDR vref vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2            $ 50 uA

* integrator: weak-inversion pair at about 0.5 uA, mirrored up and down at 1/10 into 10 pF, so
* that vagc swings to either rail. Level above the threshold pulls err below vref and vagc
* rises. It slews near 5 mV/us: after an attack, whose pump stops where IN is back in range and
* the DC loop still carries 0.1 to 0.3 mA above the threshold, vagc trims that within 20 us (at
* 1.2 mV/us, from a tail of 0.12 uA, a start-up under light was still 16 mV off after 100 us
* at ss_hot). The down pump below takes a fast release where the DC loop runs out
XIA1 ia err it vss sg13_lv_nmos w=10u l=1.5u ng=2            $ large for a low offset: 3 mV is 7 uA of average
XIA2 ib vref it vss sg13_lv_nmos w=10u l=1.5u ng=2
XIT it vbn vss vss sg13_lv_nmos w=1.2u l=20u                 $ tail near 0.5 uA
XIL1 ia ia vdd vdd sg13_lv_pmos w=10u l=20u ng=10             $ every mirror device here in 1 um by 20 um fingers: the 1/10 outputs exact
XIL2 ib ib vdd vdd sg13_lv_pmos w=10u l=20u ng=10
XIL3 vagc ib vdd vdd sg13_lv_pmos w=1u l=20u                 $ 1/10
XIL4 im ia vdd vdd sg13_lv_pmos w=10u l=20u ng=10
XIN1 im im vss vss sg13_lv_nmos w=10u l=20u ng=10
XIN2 vagc im vss vss sg13_lv_nmos w=1u l=20u                 $ 1/10
XCI_1 vagc vss cap_cmim w=29u l=29u                          $ 10 pF in 8 units of 29 um, linear: a mos gate loses its inversion charge over the lower half of vagc's range
XCI_2 vagc vss cap_cmim w=29u l=29u
XCI_3 vagc vss cap_cmim w=29u l=29u
XCI_4 vagc vss cap_cmim w=29u l=29u
XCI_5 vagc vss cap_cmim w=29u l=29u
XCI_6 vagc vss cap_cmim w=29u l=29u
XCI_7 vagc vss cap_cmim w=29u l=29u
XCI_8 vagc vss cap_cmim w=29u l=29u

* start-up hold: vagc held at ground for about 10 us after power-up, and after a loss of supply
* (the re-arm below), while the DC loop settles; its masters slew to their limit then, as in an
* overload, and would fire the attack
XHI hc vbp vdd vdd sg13_lv_pmos w=0.3u l=20u                  $ about 0.1 uA
XHC_1 hc vss cap_cmim w=28.28u l=28.28u                      $ 2.4 pF in 2 units: 0.04 V/us
XHC_2 hc vss cap_cmim w=28.28u l=28.28u
XHN hb hc vss vss sg13_lv_nmos w=1u l=0.5u
XHP hb hc vdd vdd sg13_lv_pmos w=1u l=0.5u
XHK vagc hb vss vss sg13_lv_nmos w=2u l=0.13u
XHU pu hb vss vss sg13_lv_nmos w=2u l=0.13u                   $ and pu to ground, so that the attack's pump has its whole range
XHD vdd hb pd vss sg13_lv_nmos w=2u l=0.13u                   $ and pd a threshold under the rail, its rest, so that it still
*                                                              floats up while vagc rises: a pmos to the rail held pd at the
*                                                              rail and clamped it there, and its 20 pF then loaded vagc

* the hold re-armed by a loss of supply: hc keeps its charge on a dead rail (XHI's drain junction
* holds it a diode over it), so a store vh, filled from the rail through a diode, drives XRK's
* gate through a switch as the rail goes, and XRK empties hc and keeps it empty while the rail is
* off; on the return the pull-down XRP, XRQ takes dg back to ground and hc ramps from ground.
* Two switches, for the two ways a rail falls. A fast fall outruns the level below: XRS opens
* once the rail is a pmos threshold under vh, and XRP lets go as the rail passes its own
* threshold. A slow fall would drain vh through XRS, still below its threshold, into dg while XRP
* held it; so ok, the rail while the rail is over about Vtn + |Vtp| (0.55 V at ss_hot to 0.86 V
* at ss_cold, against the least supply of 1.08 V) and ground under it, opens XRO fully and lets
* XRQ go, and what vh holds at that level reaches XRK however slowly the rail has fallen.
* The level: tg is the rail less a pmos diode's drop; XTN holds tx at ground against XTU while tg
* is over its threshold, and the inverter XTI, XTJ gives ok
XTD tg tg vdd vdd sg13_lv_pmos w=0.5u l=0.5u                  $ diode; small, so that tg follows a fall over 1 us
XTL tg vdd vss vss sg13_lv_nmos w=0.15u l=20u                 $ 0.6 to 1.8 uA through the diode: tg 0.53 to 0.81 V
XTN tx tg vss vss sg13_lv_nmos w=0.5u l=1u                    $ tx at ground while tg is over its threshold
XTU tx vss vdd vdd sg13_lv_pmos w=0.3u l=20u                  $ weak pull-up, 0.3 to 0.9 uA: tx rises with the rail under the level; at 0.15 um wide the narrow channel lagged a fast fall
XTI ok tx vss vss sg13_lv_nmos w=0.5u l=0.5u                   $ inverter, small: ok drives only XRO's and XRQ's gates
XTJ ok tx vdd vdd sg13_lv_pmos w=0.5u l=0.5u                   $ ok at the rail while tx is low
XRD vdd vdd vh vss sg13_lv_nmos w=1u l=2u                     $ diode: vh a threshold under the rail or nearer; long, so that it leaks little back
XRC vss vh vss vss sg13_lv_nmos w=2u l=2u                     $ 4 um2 of gate, about 60 fF by its oxide, some five times dg's: vh drives XRK until hc is empty; on a dead rail hc then stays at ground
XRS dg vdd vh vh sg13_lv_pmos w=1u l=0.5u                     $ switch in its own well at vh: a well at the rail would drain vh into the falling rail
XRO dg ok vh vh sg13_lv_pmos w=1u l=0.5u                      $ the level's switch, in vh's well beside XRS
XRP dg vdd dp vss sg13_lv_nmos w=0.5u l=4u                    $ pull-down, while the rail and ok are both high; weak, so that XRS wins near a threshold
XRQ dp ok vss vss sg13_lv_nmos w=0.5u l=4u                    $ XRP's twin in series: the pull-down lets go as either the rail or ok falls
XRK hc dg vss vss sg13_lv_nmos w=1u l=0.5u                    $ hc to ground within 0.2 us at dg 0.6 V; its leakage off is under 1% of XHI's 0.1 uA

* attack on the DC loop's own pre-filtered output (fp, fn; 1.6 MHz). In the mode it holds the
* loop's residue, 10 to 25 mV; where the loop runs out, 0.1 to 0.2 V. The comparator is a pair of
* 1 and 3 units in weak inversion, 31 to 45 mV of built-in offset (n UT ln 3, cold to hot). Its
* pump charges pu, which couples into vagc through 20 pF (two thirds of a swing of pu), and a
* diode at a few nA brings pu back over milliseconds while the level integrator takes over.
* Coupled, the pump is no part of vagc's operating point: driven into vagc, it switched inside
* the level loop, and ngspice found no operating point with the mode engaged
XUA uo fp ut vss sg13_lv_nmos w=4u l=1u
XUB ub fn ut vss sg13_lv_nmos w=12u l=1u ng=3
XUT ut vbn vss vss sg13_lv_nmos w=1u l=1u                    $ about 3 uA
XUL1 ub ub vdd vdd sg13_lv_pmos w=2u l=1u
XUL2 uo ub vdd vdd sg13_lv_pmos w=2u l=1u
XPK pu uo pk vdd sg13_lv_pmos w=12u l=1u ng=3                 $ pump: uo low
XPKS pk vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=5               $ 100 uA: pu and vagc up in 0.1 us at full drive
XPL pu pu pl1 vss sg13_lv_nmos w=0.15u l=80u                  $ diode, four in series (320 um long): pu back to a threshold
XPLA pl1 pu pl2 vss sg13_lv_nmos w=0.15u l=80u                $ over ground at a few nA, free to swing past it either way
XPLB pl2 pu pl3 vss sg13_lv_nmos w=0.15u l=80u                $ while vagc moves; one device drew 10 to 70 nA from a pumped
XPLC pl3 pu vss vss sg13_lv_nmos w=0.15u l=80u                $ pu, through the 20 pF out of vagc, against the integrator's 12 nA
XCU_1 pu vagc cap_cmim w=29u l=29u                           $ 10 pF, twice, in units of 29 um
XCU_2 pu vagc cap_cmim w=29u l=29u
XCU_3 pu vagc cap_cmim w=29u l=29u
XCU_4 pu vagc cap_cmim w=29u l=29u
XCU_5 pu vagc cap_cmim w=29u l=29u
XCU_6 pu vagc cap_cmim w=29u l=29u
XCU_7 pu vagc cap_cmim w=29u l=29u
XCU_8 pu vagc cap_cmim w=29u l=29u
XCU2_1 pu vagc cap_cmim w=29u l=29u
XCU2_2 pu vagc cap_cmim w=29u l=29u
XCU2_3 pu vagc cap_cmim w=29u l=29u
XCU2_4 pu vagc cap_cmim w=29u l=29u
XCU2_5 pu vagc cap_cmim w=29u l=29u
XCU2_6 pu vagc cap_cmim w=29u l=29u
XCU2_7 pu vagc cap_cmim w=29u l=29u
XCU2_8 pu vagc cap_cmim w=29u l=29u

* fast release, the mirror image: fn high (the extra sink outlasting a step down of light, past
* what the DC loop can take back) discharges pd, which rests a threshold under the rail and
* couples into vagc
XDA do fn dt vss sg13_lv_nmos w=4u l=1u
XDB db fp dt vss sg13_lv_nmos w=12u l=1u ng=3
XDT dt vbn vss vss sg13_lv_nmos w=1u l=1u                    $ about 3 uA
XDL1 db db vdd vdd sg13_lv_pmos w=2u l=1u
XDL2 do db vdd vdd sg13_lv_pmos w=2u l=1u
XDI di do vss vss sg13_lv_nmos w=0.5u l=0.5u
XDJ di do vdd vdd sg13_lv_pmos w=1u l=0.5u
XNK pd di nk vss sg13_lv_nmos w=2u l=0.5u                     $ pump: do low, di high
XNKS nk vbn vss vss sg13_lv_nmos w=1.6u l=0.5u                 $ 10 uA: at 40 uA it answered the attack's own overshoot,
*                                                              IN rang between the two pumps and the attack took 1.1 to 1.2 us
*                                                              at ss (0.21 to 0.23 us at 10 uA)
XPDL pd pd vdd vdd sg13_lv_pmos w=0.15u l=80u                  $ diode: pd back to a threshold under the rail, the same
XCD_1 pd vagc cap_cmim w=29u l=29u                           $ 10 pF, twice, in units of 29 um
XCD_2 pd vagc cap_cmim w=29u l=29u
XCD_3 pd vagc cap_cmim w=29u l=29u
XCD_4 pd vagc cap_cmim w=29u l=29u
XCD_5 pd vagc cap_cmim w=29u l=29u
XCD_6 pd vagc cap_cmim w=29u l=29u
XCD_7 pd vagc cap_cmim w=29u l=29u
XCD_8 pd vagc cap_cmim w=29u l=29u
XCD2_1 pd vagc cap_cmim w=29u l=29u
XCD2_2 pd vagc cap_cmim w=29u l=29u
XCD2_3 pd vagc cap_cmim w=29u l=29u
XCD2_4 pd vagc cap_cmim w=29u l=29u
XCD2_5 pd vagc cap_cmim w=29u l=29u
XCD2_6 pd vagc cap_cmim w=29u l=29u
XCD2_7 pd vagc cap_cmim w=29u l=29u
XCD2_8 pd vagc cap_cmim w=29u l=29u

* vagc to current: 6 kohm under the source, 50 uA by vagc 0.8 to 1.0 V. With 9 kohm and half the
* widths, vagc reached the rail at 0.5 mA of average at ss_cold (slow range), where XMV's drain,
* a pmos threshold under the rail, left it in triode
XMV iv vagc sv vss sg13_lv_nmos w=20u l=0.5u ng=4
XRV sv vss vss rppd w=0.5u l=11.5u                           $ 6 kohm
XPV1 iv iv vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XPV2 vx iv vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4

* extra sink's diode: one 1 um finger against the sink's 40 um
XND vx vx vss vss sg13_lv_nmos w=1u l=0.13u
XBX vx vbn vss vss sg13_lv_nmos w=2u l=2u                    $ bleed, about 6 uA: vx held at ground when idle, past the fast attack's leakage
XCX_1 vx vss cap_cmim w=9.2u l=9.2u                          $ 0.25 pF in 2 units of 9.2 um: with none, the rail reached vx through
XCX_2 vx vss cap_cmim w=9.2u l=9.2u                          $ the pmos drains on it, and the extra sink's overlap put it on IN, 0.05 V/V
*                                                              of supply gain; 1 pF slowed the fast attack to 0.1 V/ns

* boost's current eased in the mode: half of vx's diode current out of the 25 uA boost bias line.
* M1 takes Ipp / 2 + 0.1 mA in the mode, and its VGS rose by 0.1 V at 1 mA of average, so that IN
* fell to 0.12 V at ss_cold, where the extra sink and the DC loop's sinks went into triode and the
* replicas that read their gates overstated them: the dump's servo and the level loop then ran
* vdump and vagc to the rail. With MB's current down, G1 and IN rise together
XGV vbg vx vss vss sg13_lv_nmos w=0.5u l=0.13u                $ 1/80 of the extra sink: 9 uA of 25 at 0.5 mA of average

* fast attack on IN itself. A step of light lifts IN at 0.2 to 0.7 V/ns once M1 is cut off, and
* the pump below acts only after 0.2 us, by which time IN had reached 2.4 V (0.5 mA) on the
* bench's ideal photodiode. A pmos pair compares IN with the dummy input; the dummy side's drain
* meets a sink of 0.88 of the tail, so fb rises only once that side takes nearly all of it, IN
* about 0.1 V over IDUM (in the mode IN sits under IDUM, since XGV lifts IDUM with G1n). fb then
* opens XFN, and XFP drives vx within a ns or two. Idle, fb rests at ground and fq at the rail:
* with the comparator's output node resting high, or fq left floating, ngspice's gmin stepping
* failed. The pair's gates put 5 fF on IN and on IDUM alike. Engaged, the loop through IN cycles
* at a few ns until the pump and the integrator take the extra sink over, 0.2 to 0.3 us later
XFT fs vbp vdd vdd sg13_lv_pmos w=3.2u l=1u                   $ pmos unit / 5: 20 uA
XFA vss in fs vdd sg13_lv_pmos w=4u l=0.26u ng=2              $ 5 uA/um at full: fs stays under the rail at ss_cold
XFB fb idum fs vdd sg13_lv_pmos w=4u l=0.26u ng=2
XFK fb vbn vss vss sg13_lv_nmos w=2.8u l=0.5u                 $ 17.5 uA: 0.88 of the tail, about 2.2 n UT of IN over IDUM
XHB fb hb vss vss sg13_lv_nmos w=0.5u l=0.13u                 $ the start-up hold keeps the fast attack off: fb within 25 mV of ground
*                                                              at the tail's 20 uA. Left on under light, it alone held IN while vagc
*                                                              was held, cycling at 5 to 9 ns for the whole 10 us; ending the hold
*                                                              from fq instead let the fast attack's stir during the supply's ramp
*                                                              engage the mode in the dark, and the dark start-up took 29 us
XFN fq fb vss vss sg13_lv_nmos w=8u l=0.26u ng=2
XFQ fq fq vdd vdd sg13_lv_pmos w=2u l=0.26u
XFU fq vbp vdd vdd sg13_lv_pmos w=0.5u l=1u                   $ 3 uA: fq at the rail and XFP shut while XFN is off
XFP vx fq vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4             $ x 8: a few hundred uA into vx

* dump: a 1/6 replica of the cascode pair (one cascode finger, a sixth of the dump) carries a
* copy of the dummy sink (the cascode's current once the DC loop has balanced X) and a copy of
* the extra sink. A servo sets vdump until the replica cascode carries the copy alone, read
* against a second replica cascode. The dump then takes about 0.6 of the extra sink's current,
* so that M1's current at a '1' stays near the cascode's in the mode.
XNR dr sgn snr vss sg13_lv_nmos w=5u l=0.5u                  $ one finger of the dummy sink: / 6
XRNR snr vss vss rppd w=1.25u l=2.5u                         $ 0.6 kohm, the sink's x 6
XNV dr vx vss vss sg13_lv_nmos w=4.3u l=0.13u                $ 0.11 of the extra sink: with the 10 uA below, the dump takes 0.5
*                                                              to 0.6 of it at 0.5 mA of average. Over 0.5, since M1's least
*                                                              current is I0 - 1.5 d + (2k - 1)(I_avg - d) / (1 - k); near
*                                                              0.55, since the extra sink grows as 1 / (1 - k): at 0.58 the
*                                                              extra sink, in triode on IN at ss_cold, drifted k to 0.68 and
*                                                              itself to 1.26 mA at 0.5 mA, and vagc to its rail
XMCR xr vda dr vss sg13_lv_nmos w=5u l=0.13u                 $ one cascode finger, its drain at X's level
XRXR vda xr vss rppd w=0.5u l=11.55u                         $ 6 kohm, RD x 6: the cascode's drain sits at X, and at ff its short channel
*                                                              otherwise moves M1's drain 45 mV off the replica's source
XMDR vda vdump dr vss sg13_lv_nmos w=20u l=0.13u ng=4         $ the dump / 6
XPB dr vbp vdd vdd sg13_lv_pmos w=1.6u l=1u                  $ 10 uA into dr: idle, the servo drives vdump hard to ground past the
*                                                              replicas' mismatch (at 5 uA, 16 of 128 samples had 8 to 25 uA of
*                                                              dump); the dump starts past 0.14 mA of extra sink
XNR2 dq sgn snq vss sg13_lv_nmos w=5u l=0.5u
XRNR2 snq vss vss rppd w=1.25u l=2.5u
XMCQ xq vda dq vss sg13_lv_nmos w=5u l=0.13u
XRXQ vda xq vss rppd w=0.5u l=11.55u

* servo, two stages: dr above dq lifts so, which lets vdump fall. The output is a pmos common
* source, so that vdump reaches within a few mV of the rail, where the dump must sit at 2 mA pp.
* The 5 pF on vdump is the dominant pole (unity gain near 120 kHz, so's pole near 300 kHz), and
* so is held to the rail rather than to vdump, whose supply coupling is then the dumps' own
XSA1 so dq st vss sg13_lv_nmos w=4u l=0.5u
XSA2 sq dr st vss sg13_lv_nmos w=4u l=0.5u
XST st vbn vss vss sg13_lv_nmos w=0.5u l=4u                  $ about 0.5 uA
XSL1 sq sq vdd vdd sg13_lv_pmos w=2u l=1u
XSL2 so sq vdd vdd sg13_lv_pmos w=2u l=1u
XSP vdump so vdd vdd sg13_lv_pmos w=4u l=0.5u
XSN vdump vbn vss vss sg13_lv_nmos w=1u l=2u                 $ about 2 uA: vdump at ground when idle
XSO so vdd cap_cmim w=8u l=8u                                $ 0.1 pF
XSD_1 vdump vss cap_cmim w=29u l=29u                         $ 5 pF in 4 units of 29 um
XSD_2 vdump vss cap_cmim w=29u l=29u
XSD_3 vdump vss cap_cmim w=29u l=29u
XSD_4 vdump vss cap_cmim w=29u l=29u

* the dummy dump's gate: a twin of vdump's idle network, so that the rail couples into both
* halves' d1 alike through the dumps' overlaps (5 pF, the pull-down, and the replica dump's
* 12 fF of overlap to the rail)
XSN2 vdn vbn vss vss sg13_lv_nmos w=1u l=2u
XSD2_1 vdn vss cap_cmim w=29u l=29u
XSD2_2 vdn vss cap_cmim w=29u l=29u
XSD2_3 vdn vss cap_cmim w=29u l=29u
XSD2_4 vdn vss cap_cmim w=29u l=29u
XSE2 vdn vda cap_cmim w=2.8u l=2.8u
.ends agc
