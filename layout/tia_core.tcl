# tia_core: the differential TIA core, drawn from the kit's device generators
# sizes (um): mos w is one finger, nf the fingers of one group (a pair device is two groups);
# rppd w is one bar, and every resistor is two bars in parallel; cf is one cap_cmim a half
set size {
    m1  {w 6   l 0.13 nf 4}
    m2  {w 4   l 0.13 nf 8}
    t1  {w 10  l 0.5  nf 20}
    t2  {w 10  l 0.5  nf 28}
    sw  {w 4   l 0.13 nf 2}
    ivn {w 1   l 0.13 nf 1}
    ivp {w 2   l 0.13 nf 1}
    r1  {w 1   l 4.6}
    r2  {w 1   l 3.3}
    rfs {w 0.5 l 38.4}
    rfa {w 0.5 l 9}
    cf  {w 2.2 l 2.0}
}
set gap 1.0
# the input channel between the rows of pair 1, and the crossings' half width
set gin 1.4
set e 0.5

# generator geometry: gate contact row past the finger end, via strip pulled in from it,
# guard ring metal in from the cell's edge, resistor head in from the cell's edge
set gc [dict get $sg13g2::ruleset gate_to_polycont]
set sd 0.135
set ring 0.46
set head 1.21

# the block is mirrored about x = 0 with its halves swapped: a shape drawn at x is drawn at -x
# too, where the p half's net is the n half's; only the crossings at the axis are drawn once
set both 1
proc sides {} {expr {$::both ? {1 -1} : {1}}}
proc g {v} {expr {round($v / 0.005) * 0.005}}
proc rect {layer x1 y1 x2 y2} {
    foreach s [sides] {
        set a [expr {$s * $x1}]
        set b [expr {$s * $x2}]
        box values [g [expr {min($a, $b)}]]um [g [expr {min($y1, $y2)}]]um \
            [g [expr {max($a, $b)}]]um [g [expr {max($y1, $y2)}]]um
        paint $layer
    }
}
proc hw {layer y x1 x2 {w 0.4}} {
    set y [g $y]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $w / 2}]
}
proc vw {layer x y1 y2 {w 0.2}} {
    set x [g $x]
    set e [expr {max(0.15, (0.72 - abs($y2 - $y1)) / 2)}]
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $e}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $e}]
}
# vias from metal a up to metal b at one point, with pads big enough to stand alone
proc via {a b x y} {
    set x [g $x]
    set y [g $y]
    for {set n $a} {$n < $b} {incr n} {
        if {$n > $a} {rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
proc pad2 {x y {w 0.4} {h 0.4}} {
    rect m2 [expr {[g $x] - $w / 2}] [expr {[g $y] - $h / 2}] [expr {[g $x] + $w / 2}] [expr {[g $y] + $h / 2}]
}
proc tag {name layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}
# a crossing at the axis between two lines: the net at (-e, ya) goes to (e, yb) on metal 4,
# the one at (-e, yb) to (e, ya) on metal 5
proc cross {ya yb} {
    set ::both 0
    set e $::e
    set ym [expr {($ya + $yb) / 2}]
    via 3 4 -$e $ya
    vw m4 -$e $ya $ym
    hw m4 $ym -$e $e 0.2
    vw m4 $e $ym $yb
    via 3 4 $e $yb
    via 3 5 -$e $yb
    vw m5 -$e $ym $yb
    hw m5 $ym -$e $e 0.2
    vw m5 $e $ya $ym
    via 3 5 $e $ya
    set ::both 1
}

# device cells; a one-finger twin gives the finger pitch from the two bounding boxes
proc bbox {cell} {load $cell; select top cell; set b [select bbox]; load tia_core; return $b}
proc device {cell kind pars} {
    set p [dict merge [sg13g2::${kind}_defaults] $pars]
    cellname create $cell
    load $cell
    sg13g2::${kind}_draw $p
    load tia_core
    return [bbox $cell]
}
proc mos {cell kind pars {short 0}} {
    set common {guard 1 topc 1 botc 1 conn_gates 1 full_metal 0}
    set low 0
    set w [dict get $pars w]
    set l [dict get $pars l]
    # long gates: full via strips end 0.15 from the gate contact row (M2.b); 80% strips clear it
    if {$l >= 0.42} {
        dict set common viasrc 80
        dict set common viadrn 80
        set strip [expr {0.8 * ($w - 0.15) / 2 + 0.045}]
    } elseif {$short} {
        # drain strips only in the top 45% and source strips in the bottom 45%, so that
        # drain and source metal do not run side by side
        dict set common viadrn -45
        dict set common viasrc +45
        set strip [expr {$w / 2.0 - $::sd - 0.1}]
        set low [expr {$strip - 0.45 * ($w - 0.36) - 0.09 + 0.2}]
        # and the top strap up to 0.3 further from the gate contact row
        set strip [expr {$strip - min(0.3, max(0, $strip - 0.2 - $low - 0.65))}]
    } else {
        set strip [expr {$w / 2.0 - $::sd}]
    }
    set b [device $cell $kind [dict merge $common $pars]]
    set b1 [device ${cell}_pitch $kind [dict merge $common $pars {nf 2}]]
    set b2 [device ${cell}_one $kind [dict merge $common $pars {nf 1}]]
    return [dict create hw [lindex $b 2] hh [lindex $b 3] p [expr {2 * ([lindex $b1 2] - [lindex $b2 2])}] \
        w $w nf [dict get $pars nf] u [expr {$strip - 0.2}] v $low bar [expr {$w / 2.0 + $::gc}]]
}
# a resistor cell is two bars, one of each half or both of one half
proc res {cell pars} {
    set b [device $cell rppd [dict merge {nx 2 bar 0} $pars]]
    set b1 [device ${cell}_one rppd [dict merge {nx 1 bar 0} $pars]]
    return [dict create hw [lindex $b 2] hh [lindex $b 3] p [expr {2 * ([lindex $b 2] - [lindex $b1 2])}]]
}
# a cell at (x, y) and, mirrored, at (-x, y); flip turns it upside down
proc place {cell x y {flip 0}} {
    foreach s [expr {$x == 0 ? 1 : [sides]}] {
        box values [g [expr {$s * $x}]]um [g $y]um [g [expr {$s * $x}]]um [g $y]um
        getcell $cell child 0 0
        if {$flip} {upsidedown}
    }
}
# x of column j (0 .. nf) of a group centred at x
proc col {d x j} {expr {$x + ($j - [dict get $d nf] / 2.0) * [dict get $d p]}}
# x of bar i (0 outer, 1 inner on the left) of a resistor cell centred at x
proc bar {d x i} {expr {$x + ($i - 0.5) * [dict get $d p]}}
# a group's columns of one kind: drains (even) or sources (odd)
proc cols {d x kind} {
    set out {}
    for {set j [expr {$kind eq "d" ? 0 : 1}]} {$j <= [dict get $d nf]} {incr j 2} {lappend out [col $d $x $j]}
    return $out
}
proc dummy {d x y} {
    set a [expr {[dict get $d hw] - $::ring}]
    set b [expr {[dict get $d hh] - $::ring}]
    rect m1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    pad2 $x [expr {$y - [dict get $d bar]}] 0.8 0.2
    pad2 $x [expr {$y + [dict get $d bar]}] 0.8 0.2
}
# guard ring tie just outside the ring's left or right side, up to metal top
proc tie {d x y side {top 3}} {
    set xt [expr {$x + $side * ([dict get $d hw] - $::ring + 0.1)}]
    rect m1 [expr {$xt - 0.2}] [expr {$y - 0.2}] [expr {$xt + 0.2}] [expr {$y + 0.2}]
    via 1 $top $xt $y
    return $xt
}

# start from a fresh cell
if {[file exists tia_core.mag]} {file delete tia_core.mag}
load tia_core
foreach {k v} $size {dict set S $k $v}

set M1 [mos m1 sg13_lv_nmos [dict get $S m1] 1]
set D1 [mos m1d sg13_lv_nmos [dict merge [dict get $S m1] {nf 1}]]
set M2 [mos m2 sg13_lv_nmos [dict get $S m2] 1]
set D2 [mos m2d sg13_lv_nmos [dict merge [dict get $S m2] {nf 1}]]
set T1 [mos t1 sg13_lv_nmos [dict get $S t1]]
set T2 [mos t2 sg13_lv_nmos [dict get $S t2]]
set SW [mos sw sg13_lv_pmos [dict get $S sw] 1]
set IN [mos ivn sg13_lv_nmos [dict get $S ivn]]
set IP [mos ivp sg13_lv_pmos [dict get $S ivp]]
set R1 [res r1 [dict get $S r1]]
set R2 [res r2 [dict get $S r2]]
set RS [res rfs [dict get $S rfs]]
set RA [res rfa [dict get $S rfa]]
set CF [device cf cap_cmim [dict get $S cf]]
set CF [dict create hw [lindex $CF 2] hh [lindex $CF 3]]
foreach v {hw hh p u v bar} {
    foreach d {M1 D1 M2 D2 T1 T2 SW IN IP R1 R2 RS RA CF} {catch {set $d.$v [dict get [set $d] $v]}}
}

# stack on the axis, from the bottom: tail 1, pair 1, pair 2, tail 2. each pair is a cross
# quad of two rows with a dummy at each end: pair 1 has its p half (A) lower left and upper
# right, pair 2 upper left and lower right. pair 2's upper row is upside down, so that both
# rows' drains face the channel between them
set yT1 0
set yA [expr {$yT1 + ${T1.hh} + $gap + ${M1.hh}}]
set yB [expr {$yA + 2 * ${M1.hh} + $gin}]
set yC [expr {$yB + ${M1.hh} + $gap + ${M2.hh}}]
set yD [expr {$yC + 2 * ${M2.hh} + $gap}]
set yT2 [expr {$yD + ${M2.hh} + $gap + ${T2.hh}}]
set x1 [expr {-${M1.hw}}]
set x2 [expr {-${M2.hw}}]
foreach y [list $yA $yB] {
    place m1 $x1 $y
    place m1d [expr {2 * $x1 - ${D1.hw}}] $y
    dummy $D1 [expr {2 * $x1 - ${D1.hw}}] $y
}
foreach y [list $yC $yD] f {0 1} {
    place m2 $x2 $y $f
    place m2d [expr {2 * $x2 - ${D2.hw}}] $y $f
    dummy $D2 [expr {2 * $x2 - ${D2.hw}}] $y
}
place t1 0 $yT1
place t2 0 $yT2

# lanes beside the pairs, over the tails: vbn, vss
set xvbn [expr {2 * $x2 - 2 * ${D2.hw} - 0.5}]
set xvss [expr {$xvbn - 0.6}]

# tails: drains towards the pairs, sources on vss, gates on vbn
foreach T [list $T1 $T2] y [list $yT1 $yT2] s {-1 1} {
    set yd [expr {$y - $s * [dict get $T u]}]
    set yv [expr {$y + $s * [dict get $T u]}]
    set yb [expr {$y + $s * [dict get $T bar]}]
    set xt [tie $T 0 $yv -1]
    hw m3 $yd [col $T 0 0] 0
    hw m3 $yv [expr {min($xt, $xvss)}] 0
    hw m3 $yb [expr {min([col $T 0 0], $xvbn)}] 0
    foreach c [cols $T 0 d] {via 2 3 $c $yd}
    foreach c [cols $T 0 s] {via 2 3 $c $yv}
    via 2 3 [col $T 0 1] $yb
    via 3 4 $xvss $yv
    via 3 4 $xvbn $yb
}
set ytd1 [expr {$yT1 + ${T1.u}}]
set ytd2 [expr {$yT2 - ${T2.u}}]
vw m4 $xvbn [expr {$yT1 - ${T1.bar}}] [expr {$yT2 + ${T2.bar}}]

# pair 1: t1 straps across each row, up from tail 1 on two source columns; an, ap straps a group
foreach y [list $yA $yB] j {1 3} {
    set ys [expr {$y - ${M1.u}}]
    hw m3 $ys [col $M1 $x1 0] 0
    foreach c [cols $M1 $x1 s] {via 2 3 $c $ys}
    hw m3 [expr {$y + ${M1.u}}] [col $M1 $x1 0] [col $M1 $x1 [dict get $M1 nf]]
    foreach c [cols $M1 $x1 d] {via 2 3 $c [expr {$y + ${M1.u}}]}
    set c [col $M1 $x1 $j]
    vw m4 $c $ytd1 $ys
    via 3 4 $c $ytd1
    via 3 4 $c $ys
}
# inputs (node X, the costliest capacitance): the lower row's top gate contacts and the upper
# row's bottom ones, on two lines in the channel that cross at the axis; inn goes out left
set y1 [expr {$yA + ${M1.hh}}]
set y2 [expr {$yB - ${M1.hh}}]
foreach y [list $yA $yB] yl [list $y1 $y2] s {1 -1} {
    vw m2 $x1 [expr {$y + $s * ${M1.bar}}] $yl 0.72
    via 2 3 $x1 $yl
}
hw m3 $y1 $x1 -$e
cross $y1 $y2

# an from the lower row up to pair 2's upper row, ap from the upper row to pair 2's lower row;
# both out left to r1 on two lines in the channel above pair 1, which cross at the axis
set ya1 [expr {$yB + ${M1.u} + 0.65}]
set ya2 [expr {$yC - ${M2.bar} - 0.65}]
set xan $x1
set xap [col $M1 $x1 0]
foreach x [list $xan $xap] y [list $yA $yB] yg [list [expr {$yD - ${M2.bar}}] [expr {$yC - ${M2.bar}}]] yl [list $ya1 $ya2] {
    via 3 4 $x [expr {$y + ${M1.u}}]
    vw m4 $x [expr {$y + ${M1.u}}] $yg
    via 2 4 $x $yg
    via 3 4 $x $yl
}
cross $ya1 $ya2

# pair 2: t2 straps across each row, down from tail 2 on four source columns; outn (lower
# row) and outp (upper row) drain straps cross at the axis
set yo1 [expr {$yC + ${M2.u}}]
set yo2 [expr {$yD - ${M2.u}}]
foreach ys [list [expr {$yC - ${M2.u}}] [expr {$yD + ${M2.u}}]] {
    hw m3 $ys [col $M2 $x2 0] 0
    foreach c [cols $M2 $x2 s] {via 2 3 $c $ys}
}
foreach j {1 5 3 7} ys [list [expr {$yC - ${M2.u}}] [expr {$yC - ${M2.u}}] [expr {$yD + ${M2.u}}] [expr {$yD + ${M2.u}}]] {
    set c [col $M2 $x2 $j]
    vw m4 $c $ys $ytd2
    via 3 4 $c $ys
    via 3 4 $c $ytd2
    via 3 4 $c [expr {$yD + ${M2.u}}]
}
foreach y [list $yo1 $yo2] {foreach c [cols $M2 $x2 d] {via 2 3 $c $y}}
set xo [expr {[col $M2 $x2 0] - 0.4}]
hw m3 $yo2 $xo -$e
via 3 5 $xo $yo2
cross $yo1 $yo2

# r1 and r2 beside the pairs, a p and an n bar in each cell: r1's top heads on the an line
# (inner bar) and up to the ap line (outer), r2's bottom heads on the outn line (inner) and
# up to the outp line (outer); the other heads on vdd
set xR [expr {$xvss - 0.6 - ${R1.hw}}]
set xvdd [expr {$xR - ${R1.hw} - 0.5}]
set yR1 [expr {$ya1 - ${R1.hh} + $head}]
set yR2 [expr {$yo1 + ${R2.hh} - $head}]
place r1 $xR $yR1
place r2 $xR $yR2
set xi [bar $R1 $xR 1]
set xu [bar $R1 $xR 0]
hw m3 $ya1 $xi -$e
hw m3 $ya2 $xu -$e
hw m3 $yo1 $xi -$e
foreach y [list $ya1 $yo1] yz [list $ya2 $yo2] t {4 5} {
    pad2 $xi $y
    via 2 3 $xi $y
    pad2 $xu $y
    via 2 4 $xu $y
    vw m4 $xu $y $yz
    via [expr {$t - 1}] $t $xu $yz
}
foreach y [list [expr {$yR1 - ${R1.hh} + $head}] [expr {$yR2 + ${R2.hh} - $head}]] {
    hw m3 $y $xvdd $xi
    foreach x [list $xi $xu] {pad2 $x $y; via 2 3 $x $y}
    via 3 4 $xvdd $y
}

# left column, from the stack out: the fast-range switch with cf above it, the fast rf, the
# slow rf. the switch's sources sit on the inn line, its drains on the fap line (metal 5)
set xS [expr {$xvdd - 0.5 - max(${SW.hw}, ${CF.hw})}]
set xa [expr {$xS - max(${SW.hw}, ${CF.hw}) - $gap - ${RA.hw}}]
set xb [expr {$xa - ${RA.hw} - $gap - ${RS.hw}}]
set ysw [expr {$y2 + ${SW.u}}]
set yf [expr {$ysw + ${SW.u}}]
place sw $xS $ysw
hw m3 $y2 [bar $RS $xb 0] -$e
via 2 3 $xS $y2
hw m3 $yf [col $SW $xS 0] [col $SW $xS 2]
foreach c [cols $SW $xS d] {via 2 3 $c $yf}
via 3 5 [col $SW $xS 0] $yf
hw m5 $yf [bar $RA $xa 0] $xS
set ytie [expr {$ysw - 0.6}]
set xt [tie $SW $xS $ytie 1]
hw m3 $ytie $xt $xvdd
via 3 4 $xvdd $ytie
# cf above: top plate (topmetal 1) down onto the fap line, bottom plate (metal 5) up to outp
set ycf [expr {$ysw + ${SW.hh} + 0.3 + ${CF.hh}}]
place cf $xS $ycf
rect m5 [expr {$xS - 0.31}] [expr {$yf - 0.31}] [expr {$xS + 0.31}] [expr {$yf + 0.31}]
rect via5 [expr {$xS - 0.31}] [expr {$yf - 0.31}] [expr {$xS + 0.31}] [expr {$yf + 0.31}]
rect m6 [expr {$xS - 0.82}] [expr {$yf - 0.63}] [expr {$xS + 0.82}] $ycf
via 4 5 [expr {$xS + 0.9}] [expr {$ycf + 1.2}]
vw m4 [expr {$xS + 0.9}] [expr {$ycf + 1.2}] $yo2
via 4 5 [expr {$xS + 0.9}] $yo2
# the rf cells: bottom heads on fap (fast) or inn (slow), top heads joined and up to outp
set yRA [expr {$yf + ${RA.hh} - $head}]
set yRS [expr {$y2 + ${RS.hh} - $head}]
place rfa $xa $yRA
place rfs $xb $yRS
foreach i {0 1} {
    pad2 [bar $RA $xa $i] $yf
    via 2 5 [bar $RA $xa $i] $yf
    pad2 [bar $RS $xb $i] $y2
    via 2 3 [bar $RS $xb $i] $y2
}
foreach R [list $RA $RS] x [list $xa $xb] y [list $yRA $yRS] {
    set yt [expr {$y + [dict get $R hh] - $head}]
    hw m3 $yt [bar $R $x 0] [bar $R $x 1]
    foreach i {0 1} {pad2 [bar $R $x $i] $yt; via 2 3 [bar $R $x $i] $yt}
    via 3 4 [bar $R $x 1] $yt
    vw m4 [bar $R $x 1] $yt $yo2
    via 4 5 [bar $R $x 1] $yo2
}
hw m5 $yo2 [bar $RS $xb 1] $xo

# range inverters beside tail 2, mirrored: inv1 (left) drives rangen, inv2 (right) drives
# rangeb; nmos on tail 2's vss strap, pmos below it. rangen crosses over tail 2 on metal 5,
# rangeb runs along the top and down beside the switches onto their top gate contacts
set xI [expr {$xvdd - 0.5 - ${IP.hw} - 0.3}]
set yN [expr {$yT2 + ${T2.u}}]
set yM [expr {$yN - ${IN.hh} - $gap / 2}]
set yP [expr {$yM - $gap / 2 - ${IP.hh}}]
set ip [expr {${IP.p} / 2}]
place ivp $xI $yP
place ivn $xI $yN
set xq [expr {$xI - $ip - 0.6}]
set xv [expr {$xI + ${IP.hw} - $ring + 0.1}]
foreach y [list $yP $yN] D [list $IP $IN] {
    hw m3 $y $xq [expr {$xI - $ip}]
    via 2 3 [expr {$xI - $ip}] $y
    via 2 3 [expr {$xI + $ip}] $y
    via 3 4 $xq $y
    tie $D $xI $y 1
}
vw m4 $xq $yN $yP
hw m3 $yP [expr {$xI + $ip}] $xvdd
via 3 4 $xvdd $yP
hw m3 $yN [expr {$xI + $ip}] [expr {$ring - 0.1 - ${T2.hw}}]
set ya [expr {$yP + ${IP.bar}}]
set yb [expr {$yN - ${IN.bar}}]
foreach y [list $ya $yb [expr {$yP - ${IP.bar}}] [expr {$yN + ${IN.bar}}]] {pad2 $xI $y 0.8 0.2}
via 2 4 $xI $ya
via 2 4 $xI $yb
vw m4 $xI $ya $yb
set yrb [expr {$yT2 + ${T2.hh} + 0.5}]
set xrb [expr {$xa + ${RA.hw} + 0.5}]
set ysg [expr {$ysw + ${SW.bar}}]
hw m3 $yrb $xrb 0
via 3 4 $xrb $yrb
vw m4 $xrb $ysg $yrb
via 3 4 $xrb $ysg
hw m3 $ysg $xrb $xS
via 2 3 $xS $ysg
set both 0
via 4 5 $xq $yM
via 4 5 [expr {-$xI}] $yM
hw m5 $yM $xq [expr {-$xI}]
vw m4 [expr {-$xq}] $yN $yrb
via 3 4 [expr {-$xq}] $yrb
set both 1

# supplies: vdd on metal 5 along the top, vss along the bottom
set ytop [expr {max($yRS + ${RS.hh}, $yrb + 0.5) + 0.5}]
set ybot [expr {$yT1 - ${T1.hh} - 0.5}]
set xe [expr {$xb - ${RS.hw} - 0.5}]
hw m5 $ytop $xe 0 0.8
hw m5 $ybot $xe 0 0.8
vw m4 $xvss $ybot [expr {$yT2 + ${T2.u}}]
via 4 5 $xvss $ybot
vw m4 $xvdd $ytie $ytop
via 4 5 $xvdd $ytop

# ports at the edges for the macro, on metal 4 beside the axis crossings: the inputs down to
# the bottom edge from y1 (inp left), the outputs up to the top edge from yo1 (outp right, by
# the crossing), so that each p port lies on the side opposite its p input; the tails' gate
# lane (left) and range up to the top edge
set xport 1.02
set yedge0 [expr {$ybot - 0.4}]
set yedge1 [expr {$ytop + 0.4}]
rect m4 [expr {$xport - 0.1}] $yedge0 [expr {$xport + 0.1}] [expr {$y1 + 0.15}]
via 3 4 $xport $y1
rect m4 [expr {$xport - 0.1}] [expr {$yo1 - 0.15}] [expr {$xport + 0.1}] $yedge1
via 3 4 $xport $yo1
set both 0
rect m4 [expr {$xvbn - 0.1}] [expr {$yT2 + ${T2.bar}}] [expr {$xvbn + 0.1}] $yedge1
rect m4 [expr {$xI - 0.1}] [expr {max($ya, $yb)}] [expr {$xI + 0.1}] $yedge1
set both 1

# ports and probed nets, labelled on metal
tag inp m3 $x1 $y1
tag inn m3 [expr {-$x1}] $y1
tag outp m3 $x2 $yo2
tag outn m3 [expr {-$x2}] $yo2
tag range m4 $xI $yM
tag vbn m4 $xvbn $yA
tag vdd m5 0 $ytop
tag vss m5 0 $ybot
tag an m3 [col $M1 $x1 0] [expr {$yA + ${M1.u}}]
tag ap m3 [col $M1 [expr {-$x1}] 0] [expr {$yA + ${M1.u}}]
tag t1 m3 0 [expr {$yA - ${M1.u}}]
tag t2 m3 0 [expr {$yC - ${M2.u}}]
tag fap m5 [col $SW $xS 0] $yf
tag fan m5 [expr {-[col $SW $xS 0]}] $yf
tag rangeb m3 0 $yrb
tag rangen m4 $xq $yM

select top cell
puts "tia_core: [select bbox]"
gds write tia_core
quit -noprompt
