# bias (design/bias.sp), drawn from the kit's device generators. Two bands:
# - north, where the ACG's rail leaves: the rail's rsil (three 10 um strips turned on their side,
#   vdd head west, vda head east) and the 40 pF gate cap (four rows of 20 fingers, gates on the
#   vda head's plate, a substrate tie between the middle rows). Each head lies under a plate of
#   metal2 to metal4 that reaches 16 to 20 um over the body with vias all over, so that the
#   rail's metal adds under 1 ohm. The rail carries up to 3.5 mA (the ACG's 1.1 mA and the
#   dump's 2.5 mA); at the kit's densities for 11 years at 105 C (2 mA/um of metal2 to metal5,
#   0.4 mA a via, 0.3 mA a contact) it needs 1.75 um of metal, 9 vias and 12 contacts: the
#   plates are 16 and 20 um wide, the heads have 87 contacts each.
# - south: pmos row 1 (the core line's 28 copies split about the reference's mirror and the
#   start-up's copy), pmos row 2 (the pmos master between its copies), each line's nmos diode
#   under its pmos; the PTAT pair 1 : 4 as two rows of B A B between dummies, so that both
#   devices share one centroid, and its cascodes A B B A beside it.
# The capacitors (cap_cmim, units of at most 30 um) lie over all of it; their bottom plates
# drop to metal4 by via4, their top plates reach their nets by tabs of topmetal1.
# Metal3 runs along x, metal4 along y; channels B (under the pmos rows) and C (over them).
file delete -force bias.mag
load bias

proc g {v} {expr {round($v * 200.0) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}
# wires of width w, running 0.15 past their end points
proc hw {layer y x1 x2 {w 0.3}} {rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $w / 2.0}]}
proc vw {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + 0.15}]}
# a via stack from metal lo to metal hi at (x, y), with pads on the metals above lo
proc v {lo hi x y {px 0.4}} {
    for {set n $lo} {$n < $hi} {incr n} {
        if {$n > $lo} {rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect m$hi [expr {$x - $px / 2}] [expr {$y - 0.2}] [expr {$x + $px / 2}] [expr {$y + 0.2}]
}
# via arrays over a rectangle, metal lo to hi
proc va {lo hi x1 y1 x2 y2} {for {set n $lo} {$n < $hi} {incr n} {rect via$n $x1 $y1 $x2 $y2}}

# a device cell from the kit's generator, drawn about its origin
proc cell {name kind pars} {
    cellname create bias_$name
    load bias_$name
    set p [dict merge [sg13g2::${kind}_defaults] $pars]
    sg13g2::${kind}_draw $p
    select top cell
    set ::box($name) [box values]
    set ::par($name) $p
    load bias
}
# an instance named key with its cell's origin at (x, y), turned by 0 or 90 degrees
proc put {key name x y {turn 0}} {
    box values [g $x] [g $y] [g $x] [g $y]
    getcell bias_$name child 0 0 $turn
    identify $key
    select clear
    set ::at($key) [list $name [g $x] [g $y]]
}
proc lab {label} {findlabel $label; lrange [box values] 0 1}
# x of an instance's column j, and its columns of one kind: drains (even j), sources (odd j)
proc col {key j} {
    lassign $::at($key) name x
    set pitch [expr {[dict get $::par($name) l] + 0.38}]
    expr {$x - [dict get $::par($name) nf] * $pitch / 2.0 + $j * $pitch}
}
proc cols {key kind} {
    set out {}
    set nf [dict get $::par([lindex $::at($key) 0]) nf]
    for {set j [expr {$kind eq "d" ? 0 : 1}]} {$j <= $nf} {incr j 2} {lappend out [col $key $j]}
    return $out
}
# a metal3 track at y over columns xs (a via from each column's metal2 strip), or to x1 and x2
proc track {y xs {x1 ""} {x2 ""} {w 0.3}} {
    set all [concat $xs $x1 $x2]
    hw m3 $y [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] $w
    foreach x $xs {v 2 3 $x $y 0.3}
}

set mosg {guard 0 topc 1 botc 0 conn_gates 1}
# long gates: via strips centred and shortened clear of the gate strip (M2.b)
proc cov {w} {expr {int(100 * ($w - 0.46) / ($w - 0.15))}}
proc mos {name kind w l nf} {cell $name $kind [dict merge $::mosg [list w $w l $l nf $nf viasrc [cov $w] viadrn [cov $w]]]}
proc dummy {name kind w l} {cell $name $kind [list w $w l $l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]}
set mos1 {guard 1 topc 1 botc 1 conn_gates 1 full_metal 0}

# cells: w is one finger, nf the fingers of one group
cell ra rsil {w 10 l 56 nx 3 guard 0 bar 0}
cell ca sg13_lv_nmos [dict merge $mosg {w 10 l 4 nf 20 botc 1} [list viasrc [cov 10] viadrn [cov 10]]]
# the middle rows leave their gates uncontacted on the side of the tie strip between them: one
# end's contact puts about 6 ohm of poly on a finger (7 ohm/sq, 2.5 squares, a third of it),
# 3 ps with its 0.5 pF against the channel's 60
cell cat sg13_lv_nmos [dict merge $par(ca) {topc 0}]
cell cab sg13_lv_nmos [dict merge $par(ca) {botc 0}]
mos qmb sg13_lv_nmos 5 1 10
mos qma sg13_lv_nmos 5 1 5
dummy qd sg13_lv_nmos 5 1
mos qca sg13_lv_nmos 5 0.5 1
mos qcb sg13_lv_nmos 5 0.5 2
dummy qcd sg13_lv_nmos 5 0.5
mos pc sg13_lv_pmos 4 2 14
mos px sg13_lv_pmos 4 2 2
mos p1 sg13_lv_pmos 4 2 1
dummy pd sg13_lv_pmos 4 2
mos pu4 sg13_lv_pmos 4 1 4
mos pu1 sg13_lv_pmos 4 1 1
dummy pud sg13_lv_pmos 4 1
mos m0 sg13_lv_nmos 2 0.5 1
mos mp sg13_lv_nmos 2 0.5 2
dummy md sg13_lv_nmos 2 0.5
cell dc sg13_lv_nmos [dict merge $mos1 {w 10 l 0.5 nf 2 viasrc 80 viadrn 80}]
cell db sg13_lv_nmos [dict merge $mos1 {w 8 l 0.5 nf 2 viasrc 80 viadrn 80}]
cell dd sg13_lv_nmos [dict merge $mos1 {w 4 l 0.5 nf 4 viasrc 80 viadrn 80}]
cell dg sg13_lv_nmos [dict merge $mos1 {w 3.47 l 0.26 nf 2}]
# full via strips on a 1 um finger come within 0.1 of the gate strips (M2.b)
cell pk sg13_lv_pmos [dict merge $mos1 {w 1 l 1 nf 1 viasrc 60 viadrn 60}]
# at w 0.3 full-length gate contacts end 0.16 from the drain's and source's (M1.b, M2.b)
cell nx sg13_lv_nmos [dict merge $mos1 {w 0.3 l 50 nf 1 conn_gates 0 polycov 80 viagate 0}]
cell qr rppd {w 0.5 l 18.08 nx 1 guard 1 bar 0}
cell rcs rppd {w 0.5 l 24 nx 8 guard 1 bar 0}
cell c20 cap_cmim {w 20 l 20}
cell c29 cap_cmim {w 29 l 29}

# a row of guard-0 cells from x0 (left edge), origins on y, 0.3 apart; returns the right edge
proc row {y x0 items} {
    set x $x0
    foreach {key name} $items {
        lassign $::box($name) x1 - x2
        put $key $name [expr {$x - $x1}] $y
        set x [expr {$x + $x2 - $x1 + 0.3}]
    }
    return [expr {$x - 0.3}]
}
# a ring around rows of cell name from x1 to x2, origins from ya to yb, its centre line r
# outside: ptap (n), or nwell and ntap (p)
proc ring {kind name x1 x2 ya yb {r 0.8}} {
    lassign $::box($name) - b1 - b2
    box values [g [expr {$x1 - $r}]] [g [expr {$ya + $b1 - $r}]] [g [expr {$x2 + $r}]] [g [expr {$yb + $b2 + $r}]]
    if {$kind eq "n"} {sg13g2::subconn_guard_draw} else {sg13g2::nwell_draw}
}
# a dummy under a metal1 sheet, tied to its ring on side -1 (west) or 1 (east)
proc dummy_tie {key side} {
    lassign $::at($key) name x y
    lassign $::box($name) x1 y1 x2 y2
    rect m1 [expr {$x + $x1 + 0.02}] [expr {$y + $y1 + 0.05}] [expr {$x + $x2 - 0.02}] [expr {$y + $y2 - 0.05}]
    set xr [expr {$side < 0 ? $x + $x1 - 0.8 : $x + $x2 + 0.8}]
    rect m1 [expr {min($x, $xr)}] [expr {$y - 0.2}] [expr {max($x, $xr)}] [expr {$y + 0.2}]
}
# a ring tie: a metal1 pad along the ring's line (h or v) and a stack up to metal hi
proc tie {x y hi {along h}} {
    set a [expr {$along eq "h" ? 0.25 : 0.15}]
    set b [expr {$along eq "h" ? 0.15 : 0.25}]
    rect m1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    v 1 $hi $x $y
}
# metal4 down to the vss strap from y
proc tovss {x y} {
    vw m4 $x 1.5 $y
    rect via4 [expr {$x - 0.3}] 0.6 [expr {$x + 0.3}] 3.4
    rect m4 [expr {$x - 0.4}] 0.5 [expr {$x + 0.4}] 3.5
}
# a diode's source column to the vss strap: vias all along the column from y1 to y2, metal4
# 0.6 wide down
proc sdrop {x y1 y2} {
    va 2 4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.05}] [expr {$x + 0.15}] [expr {$y2 + 0.05}]
    rect m4 [expr {$x - 0.3}] 0.5 [expr {$x + 0.3}] [expr {$y2 + 0.05}]
    rect via4 [expr {$x - 0.3}] 0.6 [expr {$x + 0.3}] 3.4
}
# metal4 from y up to the north edge, a port's stub
proc up {x y} {rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $::H}
# a capacitor's bottom plate onto metal4 at (x, y)
proc via4 {x y} {rect via4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]; rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]}
# a top plate's drop: topmetal1 to a metal5 pad at (x, y) and a via4 down to metal4
proc drop {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.63}] [expr {$y - 0.63}] [expr {$x + 0.63}] [expr {$y + 0.63}]
    v 4 4 $x $y
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

set W 152.5
set H 81.6

# placement
# north band: rsil and gate cap; the rsil's ring 0.31 clear of its EXTBlock (EXTB.c)
put ra ra 29.87 55.58 90
box values 0.8 34.59 58.94 76.57
sg13g2::subconn_guard_draw
set yca {70.63 59.59 48.55 37.51}
# each row's cell along yca, and the sides (-1 south, 1 north) where a cell's gates are contacted
set rowcell {ca cab cat ca}
set gates {ca {-1 1} cab 1 cat -1}
# the generator centres a cell on its box: each row keeps ca's edge on a contacted side, so that
# every row's fingers sit on yca
foreach y $yca i {3 2 1 0} name $rowcell {
    set e [expr {-1 in [dict get $gates $name] ? 1 : 3}]
    put ca$i $name 105.15 [expr {$y + [lindex $box(ca) $e] - [lindex $box($name) $e]}]
}
ring n ca 61.2 149.1 [lindex $yca end] [lindex $yca 0]
# a substrate tie across the ring between the middle rows: the ring alone would leave their
# facing edges 22.1 um from a tie, over LU.b's 20 um; with it no N+Activ in the block lies over
# 11.0 um from one
set ytie [expr {([lindex $yca 1] + [lindex $yca 2]) / 2.0}]
box values 60.4 [g [expr {$ytie - 0.08}]] 149.9 [g [expr {$ytie + 0.08}]]
sg13g2::subconn_draw

# pmos rows
set yp 26.0
set xe [row $yp 1.3 {pd0 pd pcw pc pxw px pa p1 pb p1 pxe px pce pc pd1 pd}]
ring p pc 1.3 $xe $yp $yp
set xe [row $yp 121.38 {ud0 pud pg pu1 pbb pu4 pp pu4 pdd pu4 ud1 pud}]
ring p pu4 121.38 $xe $yp $yp
put pk pk 100 $yp

# the PTAT pair, rows a and b, and its cascodes beside row b
set ya 6.9
set yb 13.25
foreach y [list $ya $yb] r {a b} {
    set xe [row $y 29.3 [list d0$r qd b0$r qmb a$r qma b1$r qmb d1$r qd]]
}
ring n qmb 29.3 $xe $ya $yb
set xe [row $yb 72.0 {kd0 qcd ka0 qca kb qcb ka1 qca kd1 qcd}]
ring n qca 72.0 $xe $yb $yb
put rcs rcs 14.0 8.7 90
put qr qr 82.5 7.5 90
put nx nx 98.16 4.6
put dc dc 95.8 14.0
# the diodes under their pmos copies
put dg dg 124.1 17.0
put db db 128.8 16.0
set xe [row 17.5 131.6 {md0 md m00 m0 mp mp m01 m0 md1 md}]
ring n mp 131.6 $xe 17.5 17.5
put dd dd 144.5 17.0

# capacitors: the vcas units along the top, the 20 um units below
foreach i {0 1 2 3} {put xcs$i c29 [expr {16.6 + 31.4 * $i}] 61.9}
put xcc c20 138.1 66.4
foreach i {0 1 2 3 4 5} k {xcg xqc xcp xcd xc0 xcb} {put $k c20 [expr {12.1 + 21.8 * $i}] 35.6}

# channel tracks (metal3)
set B1 20.9; set B2 21.7; set B3 22.5; set B4 23.3
set C1 28.9; set C2 29.7; set C3 30.5

# the rail: the vdd plate into the strap along 16 um, the vda plate out to the north edge
foreach m {m2 m3 m4} {rect $m 0.6 35.4 16.5 75.8}
va 2 4 0.8 35.6 16.3 75.6
rect m4 0.6 75.8 16.5 $H
va 4 5 0.8 [expr {$H - 3.8}] 16.3 [expr {$H - 0.2}]
rect m2 39.5 32.0 59.6 75.8
rect m3 39.5 32.0 59.6 $H
rect m4 39.5 32.0 59.6 $H
va 2 4 39.7 32.2 59.4 75.6

# gate cap: gate strips (metal2) into the vda plate, the outer rows' strips joined to their
# neighbours'; every column on a vss track, four vss spines (metal4) over the rows, tied to the
# ring and to the tie strip
set spines {70 90 110 130}
foreach y $yca name $rowcell {
    foreach s [dict get $gates $name] {rect m2 59.4 [expr {$y + $s * 5.075}] 62.0 [expr {$y + $s * 5.365}]}
    set xs {}
    for {set j 0} {$j <= 20} {incr j} {lappend xs [expr {61.35 + 4.38 * $j}]}
    track $y $xs {} {} 0.4
    foreach x $spines {v 3 4 $x $y}
}
foreach {lo hi} {1 0 3 2} {rect m2 61.2 [expr {[lindex $yca $lo] + 5.075}] 149.1 [expr {[lindex $yca $hi] - 5.075}]}
foreach x $spines {
    vw m4 $x 31.34 76.8
    foreach y [list 31.34 $ytie 76.8] {tie $x $y 4}
}
tovss 70 31.34
tovss 110 31.34

# vss lines over the rsil body, under the capacitors' bottom plates
foreach x {21.5 37.0} {
    vw m4 $x 34.59 76.57
    tie $x 34.59 4
    tie $x 76.57 4
}
tovss 21.5 34.59

# capacitors: bottom plates on vss, but for vpt's (xqc) and vbp's (xcp)
foreach p {{21.5 40} {21.5 62} {37.0 62} {70 62} {90 62} {110 62} {130 66} {70 40} {90 40} {130 40}} {via4 {*}$p}
# vcas: the four units' top plates joined, dropped between the first two
foreach i {0 1 2} {rect m6 [expr {30.9 + 31.4 * $i}] 56.9 [expr {33.7 + 31.4 * $i}] 66.9}
drop 32.3 61.9
# vbc: a tab east of its unit
rect m6 147.5 65.58 150.03 67.22
drop 149.4 66.4
# the lower units: tabs south to pads at yk, on vbg, vdd, vdd, vbd, ibias, vbb
set yk 23.7
foreach x {18 36.5 61.0 86.0 108.0 130.0} {
    rect m6 [expr {$x - 0.82}] [expr {$yk - 0.63}] [expr {$x + 0.82}] 26.4
    drop $x $yk
}

# pmos row 1 (the reference's mirror, the core line, the start-up's copy): tracks vbc pd, st
# pst, the pads of vpt and vcq pm, vdd yvdd, gate (vpt) pg
set yvdd 24.335
set pd [expr {$yp + 1.475}]
set pst [expr {$yp + 0.65}]
set pm [expr {$yp - 0.5}]
set pg [expr {$yp + 2.125}]
set xs {}
foreach k {pcw pxw pa pb pxe pce pg pbb pp pdd} {lappend xs {*}[cols $k s]}
track $yvdd $xs 0.6 152.3 0.8
track $pd [concat [cols pcw d] [cols pce d]] {} 94.92
track $pst [concat [cols pxw d] [cols pxe d]]
v 2 4 [col pa 0] $pm
v 3 4 [col pa 0] $pg
vw m4 [col pa 0] $pm $pg
v 2 4 [col pb 0] $pm
track $pg {} [lindex $at(pd0) 1] [col pce 14]
foreach k {pcw pxw pa pb pxe pce} {v 2 3 [lindex $at($k) 1] $pg}
foreach k {pd0 pd1} s {-1 1} {dummy_tie $k $s}
tie 0.5 $yvdd 3 v
tie 97.24 $yvdd 3 v
# vdd from the rsil's vdd plate
rect m4 0.6 23.9 1.6 35.5
rect via3 0.7 24.0 1.5 24.67

# pmos row 2 (the master and its copies): vbb and vbd pd, vbp pst, vbg's pad pm
track $pd [cols pbb d]
track $pd [cols pdd d] {} 146.26
track $pst [cols pp d]
v 2 4 [col pg 0] $pm
track $pg {} 121.5 152.35
foreach k {pg pbb pp pdd} {v 2 3 [lindex $at($k) 1] $pg}
foreach k {ud0 ud1} s {-1 1} {dummy_tie $k $s}
tie 120.58 $yvdd 3 v
tie 149.9 $yvdd 3 v
# vdd down the east edge
rect m5 150.3 23.9 152.3 $H
rect m4 150.3 23.9 152.3 24.77
va 3 5 150.4 24.0 152.2 24.67
# the start-up's kick: drain vcq, gate st, source vdd
foreach j {0 1} {rect m2 [expr {[col pk $j] - 0.15}] [expr {$yp - 0.3}] [expr {[col pk $j] + 0.15}] [expr {$yp + 0.3}]}
v 2 4 [col pk 0] $yp
v 2 4 [col pk 1] $yp
v 2 4 100.0 [expr {$yp - 0.72}]
vw m4 [col pk 1] $yvdd $yp
v 3 4 [col pk 1] $yvdd
rect m1 [col pk 1] [expr {$yp - 0.15}] 101.3 [expr {$yp + 0.15}]

# the PTAT pair: md, vn, sr and vss tracks, gate (vn) on top
foreach y [list $ya $yb] r {a b} {
    track [expr {$y + 1.975}] [concat [cols b0$r d] [cols b1$r d]] {} [expr {$r eq "b" ? [col kb 1] : {}}]
    track [expr {$y + 0.95}] [cols a$r d] {} [expr {$r eq "b" ? [col ka1 1] : {}}]
    track [expr {$y - 1.1}] [concat [cols b0$r s] [cols b1$r s]] {} [expr {$r eq "a" ? 73.22 : {}}]
    track [expr {$y - 2.165}] [cols a$r s]
    track [expr {$y + 2.625}] {} [lindex $at(d0$r) 1] [lindex $at(d1$r) 1]
    foreach k [list b0$r a$r b1$r] {v 2 3 [lindex $at($k) 1] [expr {$y + 2.625}]}
    foreach k [list d0$r d1$r] s {-1 1} {dummy_tie $k $s}
}
# the rows joined at both ends: md and sr; vn and the gates in the middle
foreach x [list [col b0a 0] [col b1a 10]] dy {1.975 1.975} {lappend ends [list $x $dy]}
foreach x [list [col b0a 1] [col b1a 9]] dy {-1.1 -1.1} {lappend ends [list $x $dy]}
foreach e $ends {
    lassign $e x dy
    vw m4 $x [expr {$ya + $dy}] [expr {$yb + $dy}]
    v 3 4 $x [expr {$ya + $dy}]
    v 3 4 $x [expr {$yb + $dy}]
}
set x [col aa 2]
vw m4 $x [expr {$ya + 0.95}] [expr {$yb + 2.625}]
foreach dy {0.95 2.625} {v 3 4 $x [expr {$ya + $dy}]; v 3 4 $x [expr {$yb + $dy}]}
set x [col aa 3]
v 3 4 $x [expr {$ya - 2.165}]
v 3 4 $x [expr {$yb - 2.165}]
tovss $x [expr {$yb - 2.165}]
tie $x [expr {$ya - 3.575}] 4

# cascodes: sources on the pair's md and vn tracks; vcq and vpt tracks, gate (vcq) on top
foreach k {ka0 ka1} {v 2 3 [col $k 1] [expr {$yb + 0.95}] 0.3}
v 2 3 [col kb 1] [expr {$yb + 1.975}] 0.3
track [expr {$yb - 1.1}] [concat [cols ka0 d] [cols ka1 d]]
track [expr {$yb - 2.165}] [cols kb d]
track [expr {$yb + 2.625}] {} [lindex $at(kd0) 1] [lindex $at(kd1) 1]
foreach k {ka0 kb ka1} {v 2 3 [lindex $at($k) 1] [expr {$yb + 2.625}]}
foreach k {kd0 kd1} s {-1 1} {dummy_tie $k $s}
set x [col ka0 0]
vw m4 $x [expr {$yb - 1.1}] $B3
foreach y [list [expr {$yb - 1.1}] [expr {$yb + 2.625}] $B3] {v 3 4 $x $y}
set x [col kb 2]
vw m4 $x [expr {$yb - 2.165}] $pg
v 3 4 $x [expr {$yb - 2.165}]
v 3 4 $x $pg
# the pair's and the cascodes' rings joined, on the vss spine at x 70
rect m1 70.0 9.85 71.2 10.15
tie 70.0 10.0 4 v

# the PTAT resistor: sr at its west head, vss at its east head
rect m2 73.0 7.25 73.44 7.75
rect m2 91.56 7.25 92.0 7.75
v 2 3 73.22 7.5
vw m3 73.22 [expr {$ya - 1.1}] 7.5
v 2 4 91.78 7.5
tovss 91.78 7.5
rect m1 91.78 7.35 92.9 7.65

# the start-up's pull-down: drain st, gate vdd, source vss
lassign [lab nx/D] xnd
lassign [lab nx/S] xns
foreach x [list $xnd $xns] {
    rect m1 [expr {$x - 0.15}] 4.4 [expr {$x + 0.15}] 4.8
    rect m2 [expr {$x - 0.15}] 4.3 [expr {$x + 0.15}] 4.9
}
v 2 3 $xnd 4.6
hw m3 4.6 71.0 $xnd
v 3 4 71.0 4.6
vw m4 71.0 4.6 $B4
v 3 4 71.0 $B4
rect m1 97.86 4.86 98.46 5.08
v 1 4 98.16 4.97
vw m4 98.16 4.97 $yvdd
v 3 4 98.16 $yvdd
v 2 3 $xns 4.6
hw m3 4.6 $xns 124.1
rect m1 $xns 4.5 [expr {$xns + 0.55}] 4.7

# st and vcq from pmos row 1 along channel B
vw m4 [col pxe 0] $B4 $pst
v 3 4 [col pxe 0] $B4
v 3 4 [col pxe 0] $pst
vw m4 [col pb 0] $B3 $pm
v 3 4 [col pb 0] $B3
hw m3 $B4 [col pxe 0] 100.0
hw m3 $B3 [col pb 0] [col pk 0]
vw m4 100.0 $B4 [expr {$yp - 0.72}]
v 3 4 100.0 $B4
vw m4 [col pk 0] $B3 $yp
v 3 4 [col pk 0] $B3

# the vcas resistor: eight bars in series, vda in at bar 0's east head, vcas out at bar 7's
set xe1 26.28
set xw1 1.72
proc bar {i} {expr {12.13 - 0.98 * $i}}
foreach i {0 2 4 6} {rect m2 [expr {$xw1 - 0.18}] [bar [expr {$i + 1}]] [expr {$xw1 + 0.18}] [bar $i]}
foreach i {1 3 5} {rect m2 [expr {$xe1 - 0.18}] [bar [expr {$i + 1}]] [expr {$xe1 + 0.18}] [bar $i]}
foreach i {0 7} {rect m2 [expr {$xe1 - 0.2}] [expr {[bar $i] - 0.25}] [expr {$xe1 + 0.2}] [expr {[bar $i] + 0.25}]}
foreach i {0 7} x {27.3 27.9} yc [list $B2 $B1] {
    v 2 3 $xe1 [bar $i]
    hw m3 [bar $i] $xe1 $x
    v 3 4 $x [bar $i]
    vw m4 $x [bar $i] $yc
    v 3 4 $x $yc
}
hw m3 $B1 27.9 32.3
hw m3 $B2 27.3 58.5
v 3 4 58.5 $B2
vw m4 58.5 $B2 32.2
v 3 4 32.3 $B1
up 32.3 $B1

# the core line's diode: drains and gate on vbc, up to pmos row 1, along channel C to the east
v 2 3 94.92 17.0
v 2 3 96.68 17.0
hw m3 17.0 94.92 96.68
v 2 3 95.8 19.22
hw m3 19.22 94.92 95.8
foreach y [list 17.0 19.22 $pd $C3] {v 3 4 94.92 $y}
vw m4 94.92 17.0 $C3
sdrop 95.8 10.3 13.0
hw m3 11.0 95.8 97.19
tie 97.19 11.0 3 v
hw m3 $C3 94.92 149.4
v 3 4 149.4 $C3
up 149.4 $C3

# the boost line's diode and pmos: vbg along channel C to the north west
v 2 3 123.46 17.8
v 2 3 124.74 17.8
hw m3 17.8 123.46 124.74
v 2 3 124.1 18.955
hw m3 18.955 124.1 124.44
set xg [col pg 0]
foreach y [list 17.8 18.955 $pm $C1] {v 3 4 $xg $y}
vw m4 $xg 17.8 $C1
hw m3 $C1 18.0 $xg
v 3 4 18.0 $C1
up 18.0 $yk
sdrop 124.1 15.6 16.6
hw m3 16.2 124.1 125.25
tie 125.25 16.2 3 v
v 3 4 124.1 4.6

# the buffer line's diode: vbb up to pmos row 2, along channel C to the north east
v 2 3 127.92 18.5
v 2 3 129.68 18.5
hw m3 18.5 127.92 129.68
v 2 3 128.8 20.22
hw m3 20.22 127.92 128.8
foreach y [list 18.5 20.22 $pd] {v 3 4 127.92 $y}
vw m4 127.92 18.5 $pd
v 3 4 130.0 $pd
v 3 4 130.0 $C1
vw m4 130.0 $yk $C1
hw m3 $C1 130.0 145.5
v 3 4 145.5 $C1
up 145.5 $C1
sdrop 128.8 13.1 15.5
hw m3 13.5 128.8 130.19
tie 130.19 13.5 3 v

# the master's nmos copy: XD0's two fingers outside XMP's pair, A B B A
set y 17.5
track [expr {$y + 0.475}] [cols mp d]
foreach k {m00 m01} {
    set x [col $k 0]
    v 2 3 $x [expr {$y + 0.475}] 0.3
    rect m3 [expr {$x - 0.15}] [expr {$y + 0.275}] [expr {$x + 0.15}] [expr {$y + 1.275}]
    rect m3 [expr {$x - 0.15}] [expr {$y + 0.925}] [expr {[lindex $at($k) 1] + 0.2}] [expr {$y + 1.325}]
}
track [expr {$y + 1.125}] {} [lindex $at(md0) 1] [lindex $at(md1) 1]
foreach k {m00 mp m01} {v 2 3 [lindex $at($k) 1] [expr {$y + 1.125}]}
track [expr {$y - 0.665}] [concat [cols m00 s] [cols mp s] [cols m01 s]] {} 140.38
tie 140.38 [expr {$y - 0.665}] 3 v
foreach k {md0 md1} s {-1 1} {dummy_tie $k $s}
rect via3 135.2 [expr {$y - 0.765}] 135.98 [expr {$y - 0.565}]
rect m4 135.09 0.5 136.09 [expr {$y - 0.515}]
rect via4 135.29 0.6 135.89 3.4
# vbp: XMP's drains up to the master's drains and gates, along channel C to xcp's bottom plate
set x [col mp 2]
vw m4 $x [expr {$y + 0.475}] $pg
foreach yy [list [expr {$y + 0.475}] $pst $pg] {v 3 4 $x $yy}
vw m4 121.5 $pg $C2
v 3 4 121.5 $pg
v 3 4 121.5 $C2
hw m3 $C2 64.0 121.5
v 3 4 64.0 $C2
via4 64.0 $C2
# ibias: down to the south edge, and along channel B to its capacitor
set x [col m00 0]
rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$B1 + 0.15}]
v 3 4 $x [expr {$y + 0.475}]
v 3 4 $x $B1
hw m3 $B1 108.0 $x
v 3 4 108.0 $B1
vw m4 108.0 $B1 $yk

# the DC loop's line: vbd up to pmos row 2, out on the east edge, along channel B to its capacitor
v 2 3 142.74 18.0
v 2 3 144.5 18.0
v 2 3 146.26 18.0
rect m3 142.59 17.85 $W 18.15
v 2 3 144.5 19.22
hw m3 19.22 144.5 146.26
foreach y [list 18.0 19.22 $B2 $pd] {v 3 4 146.26 $y}
vw m4 146.26 18.0 $pd
hw m3 $B2 86.0 146.26
v 3 4 86.0 $B2
vw m4 86.0 $B2 $yk
va 2 3 143.52 15.7 143.72 16.9
rect m3 143.47 15.65 143.77 16.95
sdrop 145.38 15.7 16.9
hw m3 16.0 143.62 145.38

# vpt to xqc's bottom plate; vdd to the top plates of xqc and xcp
v 3 4 30.0 $pg
vw m4 30.0 $pg 28.6
via4 30.0 28.6
foreach x {36.5 61.0} {vw m4 $x $yk $yvdd; v 3 4 $x $yvdd}

# supplies along the north and south edges
rect m5 0 0 $W 4
rect m5 0 [expr {$H - 4}] $W $H

# ports, labelled on their metal at the cell's edge
proc tag {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
}
set t [expr {$H - 0.2}]
tag vda m4 49.5 $t
tag vcas m4 32.3 $t
tag vbg m4 18.0 $t
tag vbc m4 149.4 $t
tag vbb m4 145.5 $t
tag vbd m3 [expr {$W - 0.1}] 18.0
tag vbp m3 [expr {$W - 0.1}] $pg
tag ibias m4 [col m00 0] 0.1
tag vdd m5 8.0 [expr {$H - 1.5}]
tag vss m5 5.0 1.5

select top cell
puts "bias: [select bbox]"
gds write bias
quit -noprompt
