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
    rfa {w 0.5 l 11}
    cf  {w 2.2 l 3.6}
}
set gap 1.0

# generator geometry: gate contact row past the finger end, via strip pulled in from it,
# guard ring metal in from the cell's edge, resistor head in from the cell's edge
set gc [dict get $sg13g2::ruleset gate_to_polycont]
set sd 0.135
set ring 0.46
set head 1.21

proc g {v} {expr {round($v / 0.005) * 0.005}}
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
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
proc res {cell pars} {
    set b [device $cell rppd [dict merge {nx 4 bar 0} $pars]]
    set b1 [device ${cell}_one rppd [dict merge {nx 1 bar 0} $pars]]
    return [dict create hw [lindex $b 2] hh [lindex $b 3] p [expr {([lindex $b 2] - [lindex $b1 2]) * 2 / 3}]]
}
proc place {cell x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0
}
# x of column j (0 .. nf) of a group centred at x
proc col {d x j} {expr {$x + ($j - [dict get $d nf] / 2.0) * [dict get $d p]}}
# x of bar i of a resistor array centred at x
proc bar {d x i} {expr {$x + ($i - 1.5) * [dict get $d p]}}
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

# stack: tail 1, pair 1, pair 2, tail 2, from the bottom
set yT1 0
set yS1 [expr {$yT1 + ${T1.hh} + $gap + ${M1.hh}}]
set yS2 [expr {$yS1 + ${M1.hh} + $gap + ${M2.hh}}]
set yT2 [expr {$yS2 + ${M2.hh} + $gap + ${T2.hh}}]

# pair rows: dummy A B B A dummy, abutted; A is the p half
proc row {G D} {
    set w [expr {4 * [dict get $G hw] + 2 * [dict get $D hw]}]
    set x [expr {-$w}]
    set xs {}
    foreach part {d g g g g d} {
        set c [expr {$part eq "g" ? $G : $D}]
        set x [expr {$x + [dict get $c hw]}]
        lappend xs $x
        set x [expr {$x + [dict get $c hw]}]
    }
    return $xs
}
set x1 [row $M1 $D1]
set x2 [row $M2 $D2]
foreach {cell xs y D} [list m1 $x1 $yS1 $D1 m2 $x2 $yS2 $D2] {
    place ${cell}d [lindex $xs 0] $y
    place ${cell}d [lindex $xs 5] $y
    dummy $D [lindex $xs 0] $y
    dummy $D [lindex $xs 5] $y
    foreach x [lrange $xs 1 4] {place $cell $x $y}
}
place t1 0 $yT1
place t2 0 $yT2
set A1 [list [lindex $x1 1] [lindex $x1 4]]
set B1 [list [lindex $x1 2] [lindex $x1 3]]
set A2 [list [lindex $x2 1] [lindex $x2 4]]
set B2 [list [lindex $x2 2] [lindex $x2 3]]
set ws [expr {max([lindex $x1 5] + ${D1.hw}, [lindex $x2 5] + ${D2.hw}, ${T1.hw}, ${T2.hw})}]

# margin lanes left of the stack: vbn, vss
set xvbn [expr {-$ws - 0.6}]
set xvss [expr {-$ws - 1.2}]

# right column: r1 above pair 1, r2 above r1
set xr [expr {$ws + $gap + ${R1.hw}}]
set yR1 [expr {$yS1 + ${M1.hh} + $gap + ${R1.hh}}]
set yR2 [expr {$yR1 + ${R1.hh} + $gap + ${R2.hh}}]
place r1 $xr $yR1
place r2 $xr $yR2

# pair 1 straps: an, ap, t1; gates: inp from the bottom contact rows, inn from the top ones
set yan [expr {$yS1 + ${M1.u}}]
set yap [expr {$yS1 + ${M1.v}}]
set yt1 [expr {$yS1 - ${M1.u}}]
set xright [expr {[bar $R1 $xr 3] + 0.3}]
set xleft [expr {min([lindex $A2 0], [col $M1 [lindex $A1 0] 0]) - 0.3}]
hw m3 $yan $xleft $xright
hw m3 $yap [expr {min([lindex $B2 0], [col $M1 [lindex $B1 0] 0]) - 0.3}] $xright
hw m3 $yt1 [col $M1 [lindex $A1 0] 0] [col $M1 [lindex $A1 1] [dict get $M1 nf]]
foreach x $A1 {foreach c [cols $M1 $x d] {via 2 3 $c $yan}}
foreach x $B1 {foreach c [cols $M1 $x d] {via 2 3 $c $yap}}
foreach x [concat $A1 $B1] {foreach c [cols $M1 $x s] {via 2 3 $c $yt1}}
# inputs (node X, the costliest capacitance): lines in the gaps below and above pair 1, clear
# of its straps, with stubs to the gate rows (wide over the contacts' metal-2 tabs); they come
# in beside pair 1, inn outside inp
set xip [expr {[lindex $x1 0] - ${D1.hw} - 1.5}]
set xin [expr {$xip - 1.5}]
set yinp [expr {$yS1 - ${M1.hh} - $gap / 2}]
set yinn [expr {$yS1 + ${M1.hh} + $gap / 2}]
hw m3 $yinp $xip [lindex $A1 1]
hw m3 $yinn $xin [lindex $B1 1]
foreach xs [list $A1 $B1] y [list $yinp $yinn] s {-1 1} {
    foreach x $xs {
        set c [col $M1 $x [expr {[dict get $M1 nf] / 2}]]
        vw m2 $c [expr {$yS1 + $s * ${M1.bar}}] $y 0.72
        via 2 3 $c $y
    }
}

# pair 2: outp, outn straps a group each, up or down to metal 5; t2; gate contacts down to an, ap
set yop [expr {$yS2 + ${M2.u}}]
set yon [expr {$yS2 + ${M2.v}}]
set ylop [expr {$yop + 1.0}]
set ylon [expr {$yon - 1.0}]
set yt2 [expr {$yS2 - ${M2.u}}]
hw m3 $yt2 [col $M2 [lindex $A2 0] 0] [col $M2 [lindex $A2 1] [dict get $M2 nf]]
foreach xs [list $A2 $B2] y [list $yop $yon] yl [list $ylop $ylon] {
    foreach x $xs {
        hw m3 $y [col $M2 $x 0] [col $M2 $x [dict get $M2 nf]]
        foreach c [cols $M2 $x d] {via 2 3 $c $y}
        set c [col $M2 $x 2]
        via 3 4 $c $y
        vw m4 $c $y $yl
        via 4 5 $c $yl
    }
}
foreach x [concat $A2 $B2] {foreach c [cols $M2 $x s] {via 2 3 $c $yt2}}
set yg2 [expr {$yS2 - ${M2.bar}}]
foreach xs [list $A2 $B2] y [list $yan $yap] {
    foreach x $xs {
        via 2 4 $x $yg2
        vw m4 $x $yg2 $y
        via 3 4 $x $y
    }
}

# tails: drains up to the pair's source strap, sources on vss, gates on vbn
foreach T [list $T1 $T2] y [list $yT1 $yT2] s {-1 1} ys [list $yt1 $yt2] G [list $M1 $M2] xs [list $x1 $x2] {
    set yd [expr {$y - $s * [dict get $T u]}]
    set yv [expr {$y + $s * [dict get $T u]}]
    set yb [expr {$y + $s * [dict get $T bar]}]
    set cs [lmap x [lrange $xs 1 4] {col $G $x 1}]
    hw m3 $yd [tcl::mathfunc::min [col $T 0 0] {*}$cs] [tcl::mathfunc::max [col $T 0 [dict get $T nf]] {*}$cs]
    hw m3 $yv $xvss [col $T 0 [dict get $T nf]]
    hw m3 $yb $xvbn [col $T 0 [dict get $T nf]]
    foreach c [cols $T 0 d] {via 2 3 $c $yd}
    foreach c [cols $T 0 s] {via 2 3 $c $yv}
    foreach j [list 1 [expr {[dict get $T nf] - 1}]] {via 2 3 [col $T 0 $j] $yb}
    tie $T 0 $yv -1
    foreach c $cs {
        vw m4 $c $yd $ys
        via 3 4 $c $yd
        via 3 4 $c $ys
    }
    via 3 4 $xvss $yv
    via 3 4 $xvbn $yb
}
set yvbn1 [expr {$yT1 - ${T1.bar}}]
set yvbn2 [expr {$yT2 + ${T2.bar}}]
vw m4 $xvbn $yvbn1 $yvbn2

# r1: bottom heads on an (bars 0, 3) and ap (bars 1, 2), top heads on vdd
set yh [expr {$yR1 - ${R1.hh} + $head}]
foreach i {0 1 2 3} y [list $yan $yap $yap $yan] {
    set x [bar $R1 $xr $i]
    pad2 $x $yh
    via 2 4 $x $yh
    vw m4 $x $yh $y
    via 3 4 $x $y
}
set xvddr [expr {$xr + ${R1.hw} + 0.3}]
foreach R [list $R1 $R2] y [list $yR1 $yR2] {
    set yh [expr {$y + [dict get $R hh] - $head}]
    hw m3 $yh [bar $R $xr 0] $xvddr
    foreach i {0 1 2 3} {
        pad2 [bar $R $xr $i] $yh
        via 2 3 [bar $R $xr $i] $yh
    }
    via 3 4 $xvddr $yh
}

# left column: rf switches, fast rf, slow rf, range inverters
set xsn [expr {$xvss - 0.6 - $gap - ${SW.hw}}]
set xsp [expr {$xsn - 2 * ${SW.hw}}]
place sw $xsn $yS1
place sw $xsp $yS1
set xa [expr {$xsp - ${SW.hw} - $gap - ${RA.hw}}]
set xb [expr {$xa - ${RA.hw} - $gap - ${RS.hw}}]
set ysw [expr {$yS1 + ${SW.u}}]
set ysn [expr {$yS1 + ${SW.v}}]
set ysl [expr {$yS1 - ${SW.u}}]
# input lines under the left column: inp level with its line under pair 1, inn on the
# switches' source row; rangeb between fap and the outputs; the fast rf's bottom heads on fan
set ylp $yinp
set yln $ysl
set yrb [expr {($ysw + $ylon) / 2}]
set yRA [expr {$ysn + ${RA.hh} - $head}]
set yRS [expr {($yS1 + ($ylop + $ylon) / 2) / 2}]
place rfa $xa $yRA
place rfs $xb $yRS

# switches: fap/inn on the left one, fan/inp on the right one, gates on rangeb
foreach x [list $xsp $xsn] yf [list $ysw $ysn] yi [list $yln $ylp] {
    set nf [dict get $SW nf]
    hw m3 $yf [col $SW $x 0] [col $SW $x $nf]
    hw m3 $ysl [col $SW $x 0] [col $SW $x $nf]
    foreach c [cols $SW $x d] {via 2 3 $c $yf}
    foreach c [cols $SW $x s] {via 2 3 $c $ysl}
    set c [col $SW $x 1]
    if {$yi == $ysl} {
        via 3 5 $c $ysl
    } else {
        via 3 4 $c $ysl
        vw m4 $c $ysl $yi
        via 4 5 $c $yi
    }
    via 3 5 [col $SW $x 0] $yf
    via 2 3 [col $SW $x 1] [expr {$yS1 + ${SW.bar}}]
}
# rangeb comes down left of the caps onto the gate strap
set xrb [expr {$xa + ${RA.hw} - 0.3}]
hw m3 [expr {$yS1 + ${SW.bar}}] $xrb [col $SW $xsn $nf]
via 3 4 $xrb [expr {$yS1 + ${SW.bar}}]
vw m4 $xrb [expr {$yS1 + ${SW.bar}}] $yrb
via 4 5 $xrb $yrb
set xvdds [tie $SW $xsp $yS1 -1 4]

# cf above the switches, mirrored about their middle: bottom plate (metal 5) on the output,
# top plate (topmetal 1) down onto the fap or fan line
set xcp [expr {($xsp + $xsn) / 2 - ${CF.hw} - 0.3}]
set xcn [expr {($xsp + $xsn) / 2 + ${CF.hw} + 0.3}]
set ycf [expr {$ysw + 0.31 + 0.3 + ${CF.hh}}]
foreach x [list $xcp $xcn] yf [list $ysw $ysn] yo [list $ylop $ylon] s {1 -1} {
    place cf $x $ycf
    rect m5 [expr {$x - 0.31}] [expr {$yf - 0.31}] [expr {$x + 0.31}] [expr {$yf + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$yf - 0.31}] [expr {$x + 0.31}] [expr {$yf + 0.31}]
    rect m6 [expr {$x - 0.82}] [expr {$yf - 0.63}] [expr {$x + 0.82}] $ycf
    set xo [expr {$x + $s * 0.9}]
    via 4 5 $xo [expr {$ycf + 1.2}]
    vw m4 $xo [expr {$ycf + 1.2}] $yo
    via 4 5 $xo $yo
}

# resistor arrays: top heads on the outputs (the slow rf has its n half outside), the fast
# rf's bottom heads up to fap and fan
foreach R [list $RA $RS] x [list $xa $xb] y [list $yRA $yRS] hs {{0 1 1 0} {1 0 0 1}} {
    set yt [expr {$y + [dict get $R hh] - $head}]
    foreach i {0 1 2 3} h $hs {
        set c [bar $R $x $i]
        pad2 $c $yt
        via 2 4 $c $yt
        vw m4 $c $yt [lindex [list $ylop $ylon] $h]
        via 4 5 $c [lindex [list $ylop $ylon] $h]
    }
}
set yb [expr {$yRA - ${RA.hh} + $head}]
foreach i {0 1 2 3} y [list $ysw $ysn $ysn $ysw] {
    set c [bar $RA $xa $i]
    pad2 $c $yb
    via 2 4 $c $yb
    vw m4 $c $yb $y
    via 4 5 $c $y
}
# the slow rf's input heads: bars 1, 2 (inn) joined on metal 3, bars 0, 3 (inp) on metal 4
# below the heads, and one drop a net, so that inp and inn come out equal
set yb [expr {$yRS - ${RS.hh} + $head}]
set ys [expr {$yb - 0.7}]
foreach i {0 1 2 3} {pad2 [bar $RS $xb $i] $yb}
foreach i {0 3} {via 2 4 [bar $RS $xb $i] $yb; vw m4 [bar $RS $xb $i] $yb $ys}
hw m4 $ys [bar $RS $xb 0] [bar $RS $xb 3] 0.2
foreach i {1 2} {via 2 3 [bar $RS $xb $i] $yb}
hw m3 $yb [bar $RS $xb 1] [bar $RS $xb 2]
via 3 4 [bar $RS $xb 1] $yb
foreach i {3 1} y [list $ylp $yln] {
    vw m4 [bar $RS $xb $i] $yb $y
    via 4 5 [bar $RS $xb $i] $y
}

# range inverters at the edge: inv2 drives rangeb, inv1 drives rangen
set xi2 [expr {$xb - ${RS.hw} - $gap - ${IP.hw}}]
set xi1 [expr {$xi2 - 2 * ${IP.hw} - $gap}]
set yP [expr {$yS1 + $gap / 2 + ${IP.hh}}]
set yN [expr {$yS1 - $gap / 2 - ${IN.hh}}]
set ip [expr {${IP.p} / 2}]
foreach x [list $xi1 $xi2] {
    place ivp $x $yP
    place ivn $x $yN
    set xo [expr {$x - $ip - 0.6}]
    hw m3 $yP $xo [expr {$x - $ip}]
    hw m3 $yN $xo [expr {$x - $ip}]
    via 2 3 [expr {$x - $ip}] $yP
    via 2 3 [expr {$x - $ip}] $yN
    vw m4 $xo $yN $yP
    via 3 4 $xo $yP
    via 3 4 $xo $yN
    set xv [expr {$x + ${IP.hw} - $ring + 0.1}]
    hw m3 $yP [expr {$x + $ip}] $xv
    hw m3 $yN [expr {$x + $ip}] $xv
    via 2 3 [expr {$x + $ip}] $yP
    via 2 3 [expr {$x + $ip}] $yN
    tie $IP $x $yP 1
    tie $IN $x $yN 1
    via 3 4 $xv $yP
    via 3 4 $xv $yN
    set ya [expr {$yP - ${IP.bar}}]
    set yb [expr {$yN + ${IN.bar}}]
    foreach y [list $ya $yb [expr {$yP + ${IP.bar}}] [expr {$yN - ${IN.bar}}]] {pad2 $x $y 0.8 0.2}
    via 2 4 $x $ya
    via 2 4 $x $yb
    vw m4 $x $ya $yb
    lappend xvs $xv
    lappend xos $xo
}
hw m3 $yS1 [lindex $xos 0] $xi2
via 3 4 [lindex $xos 0] $yS1
via 3 4 $xi2 $yS1
set xo2 [lindex $xos 1]
vw m4 $xo2 $yP $yrb
via 4 5 $xo2 $yrb

# metal-5 lines
set xl [expr {[bar $RS $xb 0] - 0.3}]
hw m5 $ylp [expr {[bar $RS $xb 3] - 0.3}] $xip
hw m5 $yln [expr {[bar $RS $xb 1] - 0.3}] $xin
hw m5 $ylop $xl [expr {[bar $R2 $xr 3] + 0.3}]
hw m5 $ylon $xl [expr {[bar $R2 $xr 3] + 0.3}]
hw m5 $ysw [expr {[bar $RA $xa 0] - 0.3}] [expr {[col $SW $xsp 0] + 0.3}]
hw m5 $ysn [expr {[bar $RA $xa 0] - 0.3}] [expr {$xcn + 0.3}]
hw m5 $yrb [expr {$xo2 - 0.3}] $xrb
via 3 5 $xip $yinp
via 4 5 $xin $yln
vw m4 $xin $yln $yinn
via 3 4 $xin $yinn
foreach i {0 1 2 3} y [list $ylop $ylon $ylon $ylop] {
    set x [bar $R2 $xr $i]
    set yb [expr {$yR2 - ${R2.hh} + $head}]
    pad2 $x $yb
    via 2 4 $x $yb
    vw m4 $x $yb $y
    via 4 5 $x $y
}

# supplies: vdd on metal 5 along the top, vss along the bottom
set ytop [expr {max($yRS + ${RS.hh}, $yT2 + ${T2.hh}, $yR2 + ${R2.hh}, $yP + ${IP.hh}) + 0.5}]
set ybot [expr {min($yRS - ${RS.hh}, $yT1 - ${T1.hh}, $yRA - ${RA.hh}, $yN - ${IN.hh}) - 0.5}]
set xe0 [expr {[lindex $xos 0] - 0.5}]
set xe1 [expr {$xvddr + 0.5}]
hw m5 $ytop $xe0 $xe1 0.8
hw m5 $ybot $xe0 $xe1 0.8
vw m4 $xvddr [expr {$yR1 + ${R1.hh} - $head}] $ytop
vw m4 $xvss [expr {$yT2 + ${T2.u}}] $ybot
foreach x [list $xvdds {*}$xvs] y [list $yS1 $yP $yP] {vw m4 $x $y $ytop}
foreach x $xvs {vw m4 $x $yN $ybot}
foreach x [list $xvddr $xvdds {*}$xvs] {via 4 5 $x $ytop}
foreach x [list $xvss {*}$xvs] {via 4 5 $x $ybot}

# ports and probed nets, labelled on metal
tag inp m5 $xip $ylp
tag inn m5 $xin $yln
tag outp m5 $xvbn $ylop
tag outn m5 $xvbn $ylon
tag range m4 $xi1 $yS1
tag vbn m4 $xvbn $yS1
tag vdd m5 [expr {$xe0 + 0.5}] $ytop
tag vss m5 [expr {$xe0 + 0.5}] $ybot
tag an m3 [lindex $A1 0] $yan
tag ap m3 [lindex $B1 0] $yap
tag t1 m3 [lindex $A1 0] $yt1
tag t2 m3 [lindex $A2 0] $yt2
tag fap m5 [col $SW $xsp 0] $ysw
tag fan m5 [col $SW $xsn 0] $ysn
tag rangeb m5 $xo2 $yrb
tag rangen m4 [lindex $xos 0] $yS1

select top cell
puts "tia_core: [select bbox]"
gds write tia_core
quit -noprompt
