# acg (design/acg.sp): signal half left of x = 0, dummy half right; inputs at the bottom,
# outputs at the top. sizes a half, as in design/acg.sp: ng fingers in two groups, par
# parallel or ser series strips, Cc in units; the dummy half takes the outer (A) places
set size {
    M1 {w 40  l 0.13 ng 8}
    MB {w 80  l 0.26 ng 16}
    MS {w 30  l 0.5  ng 6}
    RD {w 2   l 7.7  par 2}
    RB {w 4   l 11.7 par 2}
    RS {w 7.5 l 2.5  par 2}
    RG {w 0.5 l 192  ser 8}
    CC {w 18  l 18   units 4}
}
# trunk slots (p side, n mirrored), metal4 and metal5 by turns; metal3 track pitch
set slot {sg 1 g1 1 in 2 sn 3 out 3 bg 4 vdd 4}
set pitch 1.6
set tp 1.0
set bottom_ports {inp inn sgp sgn vbg vss}
set top_ports {outp outn vdd}

file delete -force acg.mag
load acg
set made 0
set later {}

proc sz {dev key} { dict get $::size $dev $key }
proc g {v} { expr {round($v * 200.0) / 200.0} }
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc bbox {name} { select cell $name; set b [box values]; select clear; return $b }
proc at {label} { findlabel $label; lrange [box values] 0 1 }
proc fresh {} { set x [expr {1000 + 100 * [incr ::made]}]; box values $x 0 $x 0 }
proc place {name x y} { select cell $name; move to [g $x] [g $y]; select clear }

# trunk x of a net: vss outside every block, vbg on the axis
proc trunks {net} {
    if {$net eq "vbg"} { return 0 }
    if {$net eq "vss"} {
        if {![info exists ::xvss]} { return {-1000 1000} }
        return [list [expr {-$::xvss}] $::xvss]
    }
    set key [string range $net 0 end-1]
    if {$net eq "vdd"} { set key vdd }
    if {![dict exists $::slot $key]} { return {} }
    set x [expr {[dict get $::slot $key] * $::pitch}]
    switch -- [string index $net end] { p { return [expr {-$x}] } n { return $x } default { return [list [expr {-$x}] $x] } }
}
proc layer {net} {
    if {$net eq "vss"} { return 4 }
    set key [expr {$net eq "vdd" ? "vdd" : [string range $net 0 end-1]}]
    expr {[dict exists $::slot $key] ? 4 + ([dict get $::slot $key] % 2 == 0) : 5}
}
# via stacks are drawn last, over the wires
set vias {}
proc via {x y lo hi {n 1} {padlo 1}} { lappend ::vias [list $x $y $lo $hi $n $padlo] }
proc land {net y layer} { lappend ::land($net) [list $y $layer] }

# metal3 track through xs and on to the net's trunks
proc track {net y xs {w 0.4}} {
    if {$net eq "vss" && ![info exists ::xvss]} { lappend ::later [list track $net $y $xs $w]; return }
    set all [concat $xs [trunks $net]]
    hwire m3 $y [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}] $w
    if {[trunks $net] ne ""} { land $net $y 3 }
}

# mos row: dummy, A, B, B, A, dummy; nets {p n}
proc mosrow {dev y0 drain gate source} {
    set nf [expr {[sz $dev ng] / 2}]
    set wf [expr {double([sz $dev w]) / [sz $dev ng]}]
    set l [sz $dev l]
    set order {}
    foreach net [concat $drain $source] { if {[lsearch $order $net] < 0} { lappend order $net } }
    set nd [llength [lsort -unique $drain]]
    set ns [llength [lsort -unique $source]]
    # drain vias at the top, source vias at the bottom; from l = 0.42 um the generator runs
    # them into its gate strip's metal2 (M2.b), so there they are centred and shortened
    set long [expr {$l >= 0.42}]
    set n [llength $order]
    if {$long} {
        set cov [expr {int(100 * ($wf - 0.46) / ($wf - 0.15))}]
        set vd $cov; set vs $cov
        set end [expr {$cov / 200.0 * ($wf - 0.15) - 0.15}]
    } else {
        set end [expr {$wf / 2.0 - 0.535}]
        set p [expr {min($::tp, (2 * $end - 0.65) / max($n - 2, 1))}]
        set cov [expr {max(35, int(ceil(100 * (0.45 + $p * (max($nd, $ns) - 1)) / ($wf - 0.36))))}]
        set vd -$cov; set vs +$cov
    }
    set r 0.8
    set y0 [expr {$y0 + $r + 0.15}]
    set names {}
    foreach half {d n p p n d} k {0 1 2 3 4 5} {
        set name ${dev}_$k
        lappend names $name
        fresh
        if {$half eq "d"} {
            magic::gencell sg13g2::sg13_lv_nmos $name w $wf l $l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        } else {
            magic::gencell sg13g2::sg13_lv_nmos $name w $wf l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 \
                viasrc $vs viadrn $vd
        }
        lassign [bbox $name] x1 y1 x2 y2
        lappend widths [expr {$x2 - $x1}]
        set h [expr {$y2 - $y1}]
    }
    set gap 0.3
    set x [expr {-([tcl::mathop::+ {*}$widths] + 5 * $gap) / 2.0}]
    set left $x
    foreach name $names wd $widths k {0 1 2 3 4 5} {
        place $name $x $y0
        if {$k >= 3} { select cell $name; sideways; select clear }
        set x [expr {$x + $wd + $gap}]
    }
    set right [expr {$x - $gap}]
    set cy [expr {$y0 + $h / 2.0}]

    # drain and source columns from the groups' labels
    foreach net $order { set cols($net) {} }
    foreach name [lrange $names 1 4] i {1 0 0 1} {
        lassign [at $name/[expr {$nf > 1 ? "D0" : "D"}]] xd yd
        lassign [at $name/[expr {$nf > 1 ? "S1" : "S"}]] xs
        set step [expr {$xs - $xd}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex [expr {$k % 2 ? $source : $drain}] $i]
            lappend cols($net) [expr {$xd + $k * $step}]
        }
        lassign [at $name/G] - yg
        set mid($name) [expr {$xd + $nf * $step / 2.0}]
    }
    # drain tracks from the top, source tracks from the bottom
    if {$long} {
        set end [expr {min($end, $yg - $yd - 0.65)}]
        set p [expr {2 * $end / ($n - 1)}]
    }
    foreach net $order i [lsearch -all $order *] {
        if {$long || $i < $nd} {
            set y [expr {$yd + $end - $p * $i}]
        } else {
            set y [expr {$yd - $end + $p * ($n - 1 - $i)}]
        }
        track $net $y $cols($net)
        foreach x $cols($net) { via $x $y 2 3 1 0 }
    }
    # gates: inner groups along their strips, outer groups above
    set yp [expr {$yg + $::tp}]
    foreach name [lrange $names 1 4] { via $mid($name) $yg 2 3 1 0 }
    foreach k {1 4} { vwire m3 $mid([lindex $names $k]) $yg [expr {$yp + 0.15}] 0.3 }
    track [lindex $gate 1] $yp [list $mid([lindex $names 1]) $mid([lindex $names 4])]
    track [lindex $gate 0] $yg [list $mid([lindex $names 2]) $mid([lindex $names 3])]
    # dummies tied to the ring by a metal1 sheet
    foreach name [list [lindex $names 0] [lindex $names 5]] side {-1 1} {
        lassign [bbox $name] x1 y1 x2 y2
        rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.05}] [expr {$x2 - 0.02}] [expr {$y2 - 0.05}]
        set xr [expr {$side < 0 ? $left - $r : $right + $r}]
        hwire m1 $cy [expr {$side < 0 ? $x1 + 0.1 : $x2 - 0.1}] $xr 0.4
    }
    box values [g [expr {$left - $r}]] [g [expr {$y0 - $r}]] [g [expr {$right + $r}]] [g [expr {$y0 + $h + $r}]]
    sg13g2::subconn_guard_draw
    lappend ::later [list tie $cy [expr {$left - $r}] [expr {$right + $r}]]
    return [list [expr {$y0 + $h + $r + 0.15}] $cy]
}

# resistor array, strips A B B A; nets {p n} at the top and bottom ends
proc resarray {dev y0 top bottom} {
    set par [expr {[dict exists $::size $dev par] ? [sz $dev par] : 1}]
    set ser [expr {[dict exists $::size $dev ser] ? [sz $dev ser] : 1}]
    set k [expr {$par * $ser}]
    set nx [expr {2 * $k}]
    fresh
    magic::gencell sg13g2::rppd $dev w [expr {double([sz $dev w]) / $par}] l [expr {double([sz $dev l]) / $ser}] nx $nx bar 0 guard 1
    set a {}; set b {}
    for {set i 0} {$i < $nx} {incr i} {
        if {($i / 2) % 2 == $i % 2} { lappend a $i } else { lappend b $i }
    }
    # connections {end net strips}; a series chain starts at the top
    set conns {}
    if {$ser == 1} {
        foreach end {t b} nets [list $top $bottom] {
            if {[lindex $nets 0] eq [lindex $nets 1]} {
                lappend conns [list $end [lindex $nets 0] [concat $a $b]]
            } else {
                lappend conns [list $end [lindex $nets 0] $b] [list $end [lindex $nets 1] $a]
            }
        }
    } else {
        lappend conns [list t [lindex $top 0] [list [lindex $b end] [lindex $a 0]]]
        foreach chain [list [lreverse $b] $a] half {p n} {
            for {set i 0} {$i < $ser - 1} {incr i} {
                lappend conns [list [expr {$i % 2 ? "t" : "b"}] ${dev}${half}_$i [lrange $chain $i [expr {$i + 1}]]]
            }
            lappend conns [list [expr {$ser % 2 ? "b" : "t"}] [lindex $bottom [expr {$half eq "p" ? 0 : 1}]] [lrange $chain end end]]
        }
    }
    # tracks, packed at each end
    lassign [bbox $dev] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    foreach end {t b} { set used($end) {} }
    set placed {}
    foreach c $conns {
        lassign $c end net strips
        set xs {}
        foreach i $strips { lappend xs [lindex [at $dev/R1_$i] 0] }
        set xs [lmap x $xs {expr {$x - $x1 - $width / 2.0}}]
        set all [concat $xs [trunks $net]]
        set lo [expr {[tcl::mathfunc::min {*}$all] - 0.2}]
        set hi [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
        set t 0
        while {[lsearch -exact $used($end) $t] >= 0 && ![fits $end $t $lo $hi]} { incr t }
        lappend ::span($end,$t) [list $lo $hi]
        lappend used($end) $t
        lappend placed [list $end $net $strips $t]
    }
    set nt [expr {[llength [lsort -unique $used(b)]]}]
    set ntt [expr {[llength [lsort -unique $used(t)]]}]
    set below [expr {0.5 + $::tp * $nt}]
    place $dev [expr {-$width / 2.0}] [expr {$y0 + $below}]
    lassign [bbox $dev] x1 y1 x2 y2
    foreach p $placed {
        lassign $p end net strips t
        set y [expr {$end eq "t" ? $y2 + 0.4 + $::tp * $t : $y1 - 0.4 - $::tp * $t}]
        set xs {}
        foreach i $strips {
            lassign [at $dev/[expr {$end eq "t" ? "R1" : "R2"}]_$i] x yh
            vwire m2 $x $yh [expr {$end eq "t" ? $y + 0.15 : $y - 0.15}] 0.3
            via $x $y 2 3 1 0
            lappend xs $x
        }
        track $net $y $xs
    }
    foreach key [array names ::span] { unset ::span($key) }
    set cy [expr {($y1 + $y2) / 2.0}]
    lappend ::later [list tie $cy [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]]
    return [list [expr {$y2 + 0.4 + $::tp * $ntt}] $cy]
}
# guard ring to the substrate trunks
proc tie {y xl xr} {
    foreach x [trunks vss] xe [list $xl $xr] { hwire m1 $y $xe $x 0.3 }
    land vss $y 1
}
proc fits {end t lo hi} {
    if {![info exists ::span($end,$t)]} { return 1 }
    foreach s $::span($end,$t) {
        lassign $s a b
        if {$lo < $b + 0.5 && $hi > $a - 0.5} { return 0 }
    }
    return 1
}

# the stack, from the bottom
set y 0
lassign [resarray RS $y {snp snn} {vss vss}] y ; set y [expr {$y + 0.6}]
lassign [mosrow MS $y {inp inn} {sgp sgn} {snp snn}] y ; set y [expr {$y + 0.6}]
lassign [resarray RG $y {vbg vbg} {bgp bgn}] y ; set y [expr {$y + 0.6}]
lassign [mosrow MB $y {g1p g1n} {bgp bgn} {vss vss}] y ybg ; set y [expr {$y + 0.6}]
lassign [resarray RB $y {vdd vdd} {g1p g1n}] y yin ; set y [expr {$y + 0.6}]
lassign [mosrow M1 $y {outp outn} {g1p g1n} {inp inn}] y ; set y [expr {$y + 0.6}]
lassign [resarray RD $y {vdd vdd} {outp outn}] y

# substrate trunks
select top cell
lassign [box values] bx1 - bx2
select clear
set xvss [g [expr {max(-$bx1, $bx2, 4 * $pitch + 1.5) + 1.5}]]
foreach c $later { {*}$c }

# cc, mirrored; bottom plates (metal5) to the boost gates, top plates (topmetal1) to the inputs
foreach name {CCP CCN} {
    fresh
    magic::gencell sg13g2::cap_cmim $name w [sz CC w] l [sz CC l] nx 1 ny [sz CC units]
}
lassign [bbox CCP] x1 y1 x2 y2
set xc [expr {$xvss + 2.0}]
set yc [expr {($yin + $ybg) / 2.0 - ($y2 - $y1) / 2.0}]
place CCP [expr {-$xc - ($x2 - $x1)}] $yc
place CCN $xc $yc
select cell CCN; sideways; select clear
foreach side {-1 1} half {p n} {
    set edge [expr {$side * $xc}]
    set xb [lindex [trunks bg$half] 0]
    hwire m5 $ybg [expr {$edge + $side * 0.3}] $xb 1.0
    land bg$half $ybg 5
    set xi [lindex [trunks in$half] 0]
    hwire m6 $yin [expr {$edge + $side * 2.5}] [expr {$xi - $side * 0.7}] 2.0
    land in$half $yin 6
}

# trunks, ports to the edges
select top cell
lassign [box values] bx1 by1 bx2 by2
select clear
set ylo [g [expr {$by1 - 1.0}]]
set yhi [g [expr {$by2 + 1.0}]]
foreach net [array names land] {
    set ys [lmap l $land($net) {lindex $l 0}]
    if {$net in $bottom_ports} { lappend ys $ylo }
    if {$net in $top_ports} { lappend ys $yhi }
    set w [expr {$net in {vdd vss} ? 1.0 : 0.4}]
    set t [layer $net]
    foreach x [trunks $net] {
        vwire m$t $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $w
        foreach l $land($net) {
            lassign $l y k
            if {$k < $t} { via $x $y $k $t [expr {$net in {vdd vss} ? 2 : 1}] } elseif {$k > $t} { via $x $y $t $k }
        }
    }
}
foreach v $vias {
    lassign $v x y lo hi n padlo
    for {set k $lo} {$k <= $hi} {incr k} {
        if {$k == $lo && !$padlo} continue
        set p [expr {$k == 6 ? 1.26 : max(0.4, 0.19 * $n + 0.22 * ($n - 1) + 0.11)}]
        if {$k == 5 && $hi == 6} { set p 0.62 }
        rect m$k [expr {$x - $p / 2}] [expr {$y - $p / 2}] [expr {$x + $p / 2}] [expr {$y + $p / 2}]
    }
}
foreach v $vias {
    lassign $v x y lo hi n
    for {set k $lo} {$k < $hi} {incr k} {
        set s [expr {$k == 5 ? 0.62 : 0.19 * $n + 0.22 * ($n - 1) + 0.01}]
        rect via$k [expr {$x - $s / 2}] [expr {$y - $s / 2}] [expr {$x + $s / 2}] [expr {$y + $s / 2}]
    }
}

# labels: ports at the edges, probed nets on their trunks
foreach net [concat $bottom_ports $top_ports g1p g1n bgp bgn snp snn] {
    set ys [lmap l $land($net) {lindex $l 0}]
    foreach x [trunks $net] {
        if {$net in $bottom_ports} { set y [expr {$ylo + 0.2}] } elseif {$net in $top_ports} { set y [expr {$yhi - 0.2}] } else {
            set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
        }
        box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
        label $net c m[layer $net]
    }
}
select top cell
gds write acg.gds
quit -noprompt
