# acg (design/acg.sp): each matched mos a cross-quad, two rows p | n and n | p, so the halves
# share a centroid; the dump and the extra sink, whose gates differ between the halves and
# which idle off, are mirror halves p | n in every row; resistors and cc are mirror halves, p
# left of x = 0. the wiring is the mirror image of itself with p and n swapped, but where a p
# wire crosses its n twin at the axis: there p takes the outer or lower track and n the next.
# inputs at the bottom, outputs at the top. sizes a half, as in design/acg.sp: ng fingers in
# two groups, or in one group a row for mirror halves (rows); par parallel or ser series
# strips, cc in units
set size {
    M1 {w 40  l 0.13 ng 8}
    MC {w 30  l 0.13 ng 6}
    MD {w 120 l 0.13 ng 24 rows 2}
    MX {w 40  l 0.13 ng 8  rows 1}
    MB {w 80  l 0.26 ng 16}
    MS {w 30  l 0.5  ng 6}
    RD {w 2   l 7.7  par 2}
    RB {w 4   l 7.8  par 2}
    RS {w 7.5 l 2.5  par 2}
    RG {w 0.5 l 192  ser 8}
    CC {w 18  l 18   units 4}
}
# trunk slots (p side, n mirrored), metal4 and metal5 by turns; metal3 track pitch. vx on the
# p side only, outermost, so that its n twin's gate track, which runs on to vss, passes nothing
# more; vdump and the dummy dump's gate vdn mirror each other
set slot {sg 1 g1 1 in 2 sn 3 out 3 bg 4 d1 4 vdd 5 vx 6 vdump 6 vdn 6 vcas 7}
set single {vx vdump vdn}
set nside {vdn}
# far stubs of row b's gates (p right, n left): half slots, layer clear of the neighbours
set far {sg {1.5 5} g1 {1.5 5} bg {4.5 4}}
set pitch 1.6
set tp 1.0
# pitch of a row's two crossing tracks
set tw 1.0
set bottom_ports {inp inn sgp sgn vbg vss vx}
set top_ports {outp outn vdd vdump vdn vcas}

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
    set key [netkey $net]
    if {![dict exists $::slot $key]} { return {} }
    set x [expr {[dict get $::slot $key] * $::pitch}]
    if {$key eq $net} { return [expr {$net in $::single ? ($net in $::nside ? $x : -$x) : [list [expr {-$x}] $x]}] }
    expr {[string index $net end] eq "p" ? -$x : $x}
}
proc netkey {net} { expr {[dict exists $::slot $net] ? $net : [string range $net 0 end-1]} }
proc layer {net} {
    if {$net eq "vss"} { return 4 }
    set key [netkey $net]
    expr {[dict exists $::slot $key] ? 4 + ([dict get $::slot $key] % 2 == 0) : 5}
}
# via stacks are drawn last, over the wires
set vias {}
proc via {x y lo hi {n 1} {padlo 1}} { lappend ::vias [list $x $y $lo $hi $n $padlo] }
# side -1 or 1: the trunk on that side only
proc land {net y layer {side 0}} { lappend ::land($net) [list $y $layer $side] }
proc sided {xs side} { lmap x $xs {expr {$x * $side >= 0 ? $x : [continue]}} }

# metal3 track through xs and on to the net's trunks
proc track {net y xs {w 0.4} {side 0}} {
    if {$net eq "vss" && ![info exists ::xvss]} { lappend ::later [list track $net $y $xs $w $side]; return }
    set tx [sided [trunks $net] $side]
    set all [concat $xs $tx]
    hwire m3 $y [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}] $w
    if {$tx ne ""} { land $net $y 3 $side }
}

# cross-quad mos: row a dummy, p | n, dummy; row b dummy, n | p, dummy; nets {p n}. drain and
# source tracks run over both groups to the trunks; row b's gates reach far stubs, which
# cross back to the trunks in a channel above (p one track below its n twin). with rows in
# the size table, mirror halves instead: every row dummy, p | n, dummy, each half's tracks
# on its own side
proc mosrow {dev y0 drain gate source} {
    set mirror [dict exists $::size $dev rows]
    set nr [expr {$mirror ? [sz $dev rows] : 2}]
    set nf [expr {[sz $dev ng] / $nr}]
    set wf [expr {double([sz $dev w]) / [sz $dev ng]}]
    set l [sz $dev l]
    set pairs [list $drain $source]
    # drain vias at the top, source vias at the bottom; from l = 0.42 um the generator runs
    # them into its gate strip's metal2 (M2.b), so there they are centred and shortened
    set long [expr {$l >= 0.42}]
    if {$long} {
        set cov [expr {int(100 * ($wf - 0.46) / ($wf - 0.15))}]
        set vd $cov; set vs $cov
        set end0 [expr {$cov / 200.0 * ($wf - 0.15) - 0.15}]
    } else {
        set end0 [expr {$wf / 2.0 - 0.535}]
        set cov [expr {max(35, int(ceil(100 * 1.5 / ($wf - 0.36))))}]
        set vd -$cov; set vs +$cov
    }
    set r 0.8
    set ya [expr {$y0 + $r + 0.15}]
    set rows {}
    for {set i 0} {$i < $nr} {incr i} {
        lappend rows [lindex {a b c d} $i] [expr {$mirror || $i % 2 == 0 ? {d p n d} : {d n p d}}]
    }
    set ri 0
    foreach {row halves} $rows {
        set widths {}
        foreach half $halves k {0 1 2 3} {
            set name ${dev}_$row$k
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
        set yr($row) [expr {$ya + $ri * ($h + 0.8)}]
        incr ri
        # left half from the axis out, right half its mirror
        set x -0.2
        foreach k {1 0} {
            set wd [lindex $widths $k]
            set x [g [expr {$x - $wd}]]
            place ${dev}_$row$k $x $yr($row)
            place ${dev}_$row[expr {3 - $k}] [expr {-$x - $wd}] $yr($row)
            select cell ${dev}_$row[expr {3 - $k}]; sideways; select clear
            set x [expr {$x - 0.3}]
        }
        set left [expr {$x + 0.3}]
        set right [expr {-$left}]
        set cy($row) [expr {$yr($row) + $h / 2.0}]
    }
    set ytop [expr {$yr($row) + $h}]
    set stubs {}
    foreach {row halves} $rows {
        foreach half {p n} { set cols($half,0) {}; set cols($half,1) {}; set mids($half) {} }
        foreach k {1 2} {
            set name ${dev}_$row$k
            set half [lindex $halves $k]
            lassign [at $name/[expr {$nf > 1 ? "D0" : "D"}]] xd yd
            lassign [at $name/[expr {$nf > 1 ? "S1" : "S"}]] xs
            set step [expr {$xs - $xd}]
            for {set i 0} {$i <= $nf} {incr i} { lappend cols($half,[expr {$i % 2}]) [expr {$xd + $i * $step}] }
            lassign [at $name/G] - yg
            lappend mids($half) [expr {$xd + $nf * $step / 2.0}]
        }
        set end $end0
        if {$long} { set end [expr {min($end, $yg - $yd - 0.65)}] }
        set ys {}
        foreach pair $pairs i {0 1} { lappend ys [expr {$i ? $yd - $end : $yd + $end}] }
        lappend ys $yg
        foreach half {p n} { set cols($half,g) $mids($half) }
        foreach pair [concat $pairs [list $gate]] y $ys i {0 1 g} in {-1 1 0} {
            # mirror halves: drain and source one pitch inside, clear of the gate's landings
            if {$mirror} { set y [expr {$y + $in * $::tw}] }
            if {[lindex $pair 0] eq [lindex $pair 1]} {
                foreach x [concat $cols(p,$i) $cols(n,$i)] { via $x $y 2 3 1 0 }
                track [lindex $pair 0] $y [concat $cols(p,$i) $cols(n,$i)]
            } elseif {$mirror} {
                foreach net $pair half {p n} side {-1 1} {
                    foreach x $cols($half,$i) { via $x $y 2 3 1 0 }
                    track $net $y $cols($half,$i) 0.4 $side
                }
            } elseif {$i eq "g"} {
                foreach net $pair half {p n} {
                    foreach x $cols($half,$i) { via $x $y 2 3 1 0 }
                    if {$row eq "a"} { track $net $y $cols($half,$i) } else { farstub $net $y $cols($half,$i) }
                }
                if {$row eq "b"} { lappend stubs [lindex $pair 0] $y }
            } else {
                # drain and source on two tracks over both groups, outer and one pitch
                # inside: row b p outer, row a n outer, so each half has one of each
                set yo [list $y [expr {$y + $in * $::tw}]]
                if {$row eq "a"} { set yo [lreverse $yo] }
                foreach net $pair half {p n} yy $yo {
                    foreach x $cols($half,$i) { via $x $yy 2 3 1 0 }
                    track $net $yy [concat $cols(p,$i) $cols(n,$i)] 0.3
                }
            }
        }
    }
    # dummies tied to the ring by a metal1 sheet
    foreach {row halves} $rows {
        foreach name [list ${dev}_${row}0 ${dev}_${row}3] side {-1 1} {
            lassign [bbox $name] x1 y1 x2 y2
            rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.05}] [expr {$x2 - 0.02}] [expr {$y2 - 0.05}]
            set xr [expr {$side < 0 ? $left - $r : $right + $r}]
            hwire m1 $cy($row) [expr {$side < 0 ? $x1 + 0.1 : $x2 - 0.1}] $xr 0.4
        }
        # mirror halves: the tie one pitch low, clear of a vss drain's landing
        lappend ::later [list tie [expr {$cy($row) - $mirror * $::tw}] [expr {$left - $r}] [expr {$right + $r}]]
    }
    box values [g [expr {$left - $r}]] [g [expr {$ya - $r}]] [g [expr {$right + $r}]] [g [expr {$ytop + $r}]]
    sg13g2::subconn_guard_draw
    set ymid [expr {($cy(a) + $cy($row)) / 2.0}]
    if {$stubs eq ""} { return [list [expr {$ytop + $r}] $ymid] }
    # channel: the gates' crossings, p at yc and n at yc + 1
    set yc [expr {$ytop + $r + 0.6}]
    foreach {p yb} $stubs {
        set n [string range $p 0 end-1]n
        set y2 [expr {$yc + 1.0}]
        foreach net [list $p $n] y [list $yc $y2] o [list $y2 $yc] {
            lassign [farx $net] xf lf
            set xn [trunks $net]
            hwire m3 $y [expr {min($xf, $xn) - 0.2}] [expr {max($xf, $xn) + 0.2}] 0.4
            via $xf $y 3 $lf
            vwire m$lf $xf [expr {$yb - 0.2}] [expr {$y2 + 0.2}] 0.4
            land $net $y 3
            land $net $o [layer $net]
        }
        set yc [expr {$yc + 3.2}]
    }
    return [list [expr {$yc - 2.2 + 0.6}] $ymid]
}
# far stub of a half's net: x and layer
proc farx {net} {
    set key [string range $net 0 end-1]
    lassign [dict get $::far $key] s lf
    set x [expr {$s * $::pitch}]
    list [expr {[string index $net end] eq "p" ? $x : -$x}] $lf
}
proc farstub {net y xs} {
    lassign [farx $net] xf lf
    set all [concat $xs $xf]
    hwire m3 $y [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}] 0.4
    via $xf $y 3 $lf
}

# resistor array: the p strips left of the axis, the n strips their mirror; nets {p n} at
# the top and bottom ends
proc resarray {dev y0 top bottom} {
    set par [expr {[dict exists $::size $dev par] ? [sz $dev par] : 1}]
    set ser [expr {[dict exists $::size $dev ser] ? [sz $dev ser] : 1}]
    set k [expr {$par * $ser}]
    set nx [expr {2 * $k}]
    fresh
    magic::gencell sg13g2::rppd $dev w [expr {double([sz $dev w]) / $par}] l [expr {double([sz $dev l]) / $ser}] nx $nx bar 0 guard 1
    # connections {end {p n} p strips}, the n strips mirrored; a series chain starts at the
    # top next to the axis and runs out
    set conns {}
    if {$ser == 1} {
        set strips {}
        for {set i 0} {$i < $k} {incr i} { lappend strips $i }
        lappend conns [list t $top $strips] [list b $bottom $strips]
    } else {
        set chain {}
        for {set i [expr {$k - 1}]} {$i >= 0} {incr i -1} { lappend chain $i }
        lappend conns [list t $top [lindex $chain 0]]
        for {set i 0} {$i < $ser - 1} {incr i} {
            lappend conns [list [expr {$i % 2 ? "t" : "b"}] [list ${dev}p_$i ${dev}n_$i] [lrange $chain $i [expr {$i + 1}]]]
        }
        lappend conns [list [expr {$ser % 2 ? "b" : "t"}] $bottom [lindex $chain end]]
    }
    # tracks, packed at each end; a pair takes one level
    lassign [bbox $dev] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    foreach end {t b} { set used($end) {} }
    set placed {}
    foreach c $conns {
        lassign $c end nets strips
        set spans {}
        foreach net $nets side {-1 1} {
            set xs [lmap i $strips {expr {$side * ([lindex [at $dev/R1_$i] 0] - $x1 - $width / 2.0)}}]
            set ext [concat $xs [trunks $net]]
            lappend spans [list [expr {[tcl::mathfunc::min {*}$ext] - 0.2}] [expr {[tcl::mathfunc::max {*}$ext] + 0.2}]]
        }
        set t 0
        while {[lsearch -exact $used($end) $t] >= 0 && !([fits $end $t {*}[lindex $spans 0]] && [fits $end $t {*}[lindex $spans 1]])} { incr t }
        foreach s $spans { lappend ::span($end,$t) $s }
        lappend used($end) $t
        lappend placed [list $end $nets $strips $t]
    }
    set nt [expr {[llength [lsort -unique $used(b)]]}]
    set ntt [expr {[llength [lsort -unique $used(t)]]}]
    set below [expr {0.5 + $::tp * $nt}]
    place $dev [expr {-$width / 2.0}] [expr {$y0 + $below}]
    lassign [bbox $dev] x1 y1 x2 y2
    foreach p $placed {
        lassign $p end nets strips t
        set y [expr {$end eq "t" ? $y2 + 0.4 + $::tp * $t : $y1 - 0.4 - $::tp * $t}]
        set ends [expr {$end eq "t" ? "R1" : "R2"}]
        foreach net $nets half {p n} {
            set xs {}
            foreach i $strips {
                if {$half eq "n"} { set i [expr {$nx - 1 - $i}] }
                lassign [at $dev/${ends}_$i] x yh
                vwire m2 $x $yh [expr {$end eq "t" ? $y + 0.15 : $y - 0.15}] 0.3
                via $x $y 2 3 1 0
                lappend xs $x
            }
            lappend xa($net,$y) {*}$xs
        }
        foreach net [lsort -unique $nets] { track $net $y $xa($net,$y) }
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
# extra sink: vss on the end columns, so that in takes the inner ones
lassign [mosrow MX $y {vss vss} {vx vss} {inp inn}] y ; set y [expr {$y + 0.6}]
lassign [resarray RG $y {vbg vbg} {bgp bgn}] y ; set y [expr {$y + 0.6}]
lassign [mosrow MB $y {g1p g1n} {bgp bgn} {vss vss}] y ybg ; set y [expr {$y + 0.6}]
lassign [resarray RB $y {vdd vdd} {g1p g1n}] y yin ; set y [expr {$y + 0.6}]
lassign [mosrow M1 $y {d1p d1n} {g1p g1n} {inp inn}] y ; set y [expr {$y + 0.6}]
lassign [mosrow MD $y {vdd vdd} {vdump vdn} {d1p d1n}] y ; set y [expr {$y + 0.6}]
lassign [mosrow MC $y {outp outn} {vcas vcas} {d1p d1n}] y ; set y [expr {$y + 0.6}]
lassign [resarray RD $y {vdd vdd} {outp outn}] y

# substrate trunks
select top cell
lassign [box values] bx1 - bx2
select clear
set xvss [g [expr {max(-$bx1, $bx2, [tcl::mathfunc::max {*}[dict values $slot]] * $pitch + 0.2) + 1.5}]]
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
    set w [expr {$net in {vdd vss} ? 1.0 : 0.4}]
    set t [layer $net]
    foreach x [trunks $net] {
        set here [lmap l $land($net) {expr {[lindex $l 2] * $x >= 0 ? $l : [continue]}}]
        set ys [lmap l $here {lindex $l 0}]
        if {$net in $bottom_ports} { lappend ys $ylo }
        if {$net in $top_ports} { lappend ys $yhi }
        vwire m$t $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $w
        foreach l $here {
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
foreach net [concat $bottom_ports $top_ports g1p g1n bgp bgn snp snn d1p d1n] {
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
