# agc (design/agc.sp), drawn from the kit's device generators. The cap_cmim units (29 um, the
# hold's 28.28 um) tile the block in a 10 x 5 array with the devices under them; the fast
# attack's pair sits at the north-west corner under the in and idum ports, the pumps at the east
# end. Devices stand in rows inside one guard ring a group; metal2 stubs take each terminal down
# (drain, source, a resistor's lower head) or up (gate, upper head) to metal3 tracks in the
# channels between rows, and metal4 trunks, one a net, join the tracks. Matched sets: the pair
# of in and idum a cross-quad with dummies, its gates crossing at the axis and its two nets the
# mirror image of each other up to the ports; the level replicas side by side, and the dump's
# replicas with their sinks and cascodes on crossed diagonals; the integrator's pair A B B A,
# its pmos mirror a 6 x 6 array symmetric about its centre, its nmos mirror two rows.
file delete -force agc.mag
load agc

proc g {v} {expr {round($v * 200.0) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}
# metal2 to metal4 are checked as they go: a shape of one net near another's stops the script
proc put {layer net x1 y1 x2 y2} {
    set a [expr {min($x1, $x2)}]; set b [expr {min($y1, $y2)}]
    set c [expr {max($x1, $x2)}]; set d [expr {max($y1, $y2)}]
    if {[info exists ::occ($layer)]} {
        foreach o $::occ($layer) {
            lassign $o n p q r s
            if {$n ne $net && $a < $r + 0.21 && $c > $p - 0.21 && $b < $s + 0.21 && $d > $q - 0.21} {
                error "$layer: $net at [g $a] [g $b] [g $c] [g $d] meets $n at [g $p] [g $q] [g $r] [g $s]"
            }
        }
    }
    lappend ::occ($layer) [list $net $a $b $c $d]
    rect $layer $a $b $c $d
}
proc free {layer net x1 y1 x2 y2} {
    if {![info exists ::occ($layer)]} {return 1}
    foreach o $::occ($layer) {
        lassign $o n p q r s
        if {$n ne $net && $x1 < $r + 0.25 && $x2 > $p - 0.25 && $y1 < $s + 0.25 && $y2 > $q - 0.25} {set ::why "$layer $o"; return 0}
    }
    return 1
}
# a via stack from metal lo to hi at (x, y), 0.4 pads on the metals between
proc via {net lo hi x y} {
    for {set n $lo} {$n < $hi} {incr n} {
        if {$n > $lo} {
            if {$n == 1} {rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]} else {
                put m$n $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# generator cells, one a geometry: cb the box about the origin, cw the finger count and pitch,
# cv whether the script draws the contacts' vias (narrow fingers, where the generator's strips
# come too close to the gate's)
proc cell {name kind pars} {
    cellname create agc_$name
    load agc_$name
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $pars]
    select top cell
    set ::cb($name) [box values]
    load agc
}
proc mos {name kind w l {nf 1}} {
    set p [list w $w l $l nf $nf guard 0 topc 1 botc 0]
    if {$w < 1} {
        lappend p viasrc 0 viadrn 0 viagate 0
        if {$l > 10} {lappend p conn_gates 0 polycov 80} else {lappend p conn_gates 1}
        set ::cv($name) 1
    } else {
        lappend p conn_gates 1
        if {$l >= 0.42} {set c [expr {int(100 * ($w - 0.46) / ($w - 0.15))}]; lappend p viasrc $c viadrn $c}
        set ::cv($name) 0
    }
    cell $name sg13_lv_$kind $p
    set ::cw($name) [list $nf [expr {$l + 0.38}] $w]
}
proc dum {name kind w l} {
    cell $name sg13_lv_$kind [list w $w l $l nf 1 guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    set ::cw($name) {0 0 0}
}
proc res {name w l} {
    cell $name rppd [list w $w l $l nx 1 guard 0 bar 0]
    set ::cw($name) {r 0 0}
}

# nmos
mos n5l5 nmos 5 0.5;       dum dn5l5 nmos 5 0.5
mos n4l5 nmos 4 0.5;       dum dn4l5 nmos 4 0.5
mos n4l5x2 nmos 4 0.5 2
mos n5l13 nmos 5 0.13;     dum dn5l13 nmos 5 0.13
mos n5l13x4 nmos 5 0.13 4
mos n43l13 nmos 4.3 0.13
mos n5l15 nmos 5 1.5;      dum dn5l15 nmos 5 1.5
mos n12l20 nmos 1.2 20
mos n1l20 nmos 1 20;       dum dn1l20 nmos 1 20
mos n1l5 nmos 1 0.5
mos n2l13 nmos 2 0.13
mos n4l1 nmos 4 1
mos n4l1x3 nmos 4 1 3
mos n1l1 nmos 1 1
mos n015l80 nmos 0.15 80
mos n05l5 nmos 0.5 0.5
mos n2l5 nmos 2 0.5
mos n16l5 nmos 1.6 0.5
mos n5l5x4 nmos 5 0.5 4
mos n1l13 nmos 1 0.13
mos n2l2 nmos 2 2
mos n05l13 nmos 0.5 0.13
mos n28l5 nmos 2.8 0.5
mos n4l26x2 nmos 4 0.26 2
mos n05l4 nmos 0.5 4
mos n1l2 nmos 1 2
mos n015l20 nmos 0.15 20
mos n05l1 nmos 0.5 1
# pmos
mos p4l5 pmos 4 0.5;       dum dp4l5 pmos 4 0.5
mos p4l1 pmos 4 1
mos p1l20 pmos 1 20;       dum dp1l20 pmos 1 20
mos p03l20 pmos 0.3 20
mos p1l5 pmos 1 0.5
mos p2l1 pmos 2 1
mos p4l1x3 pmos 4 1 3
mos p32l1x5 pmos 3.2 1 5
mos p015l80 pmos 0.15 80
mos p4l5x4 pmos 4 0.5 4;   dum dp4l5x pmos 4 0.5
mos p32l1 pmos 3.2 1
mos p2l26 pmos 2 0.26;     dum dp2l26 pmos 2 0.26
mos p05l1 pmos 0.5 1
mos p4l26x4 pmos 4 0.26 4
mos p16l1 pmos 1.6 1
mos p05l5 pmos 0.5 0.5
# rppd
res r125l25 1.25 2.5
res r05l52 0.5 5.2
res r05l115 0.5 11.5
res r05l1155 0.5 11.55
# cap_cmim units
cell c29 cap_cmim {w 29 l 29}
cell c2828 cap_cmim {w 28.28 l 28.28}
cell c8 cap_cmim {w 8 l 8}
cell c28 cap_cmim {w 2.8 l 2.8}
cell c92 cap_cmim {w 9.2 l 9.2}

# a group: rows of cells inside one ring (n: substrate ties; p: nwell and its ties), with
# channels below, between and above the rows. spec: h0 row0 h1 row1 ... hN, channel heights
# in um; a row is a list of items {key cell nets} (nets D G S, or a resistor's top and bottom),
# a dummy {- cell}, or a gap {+ um}; a row that starts with "flip" is upside down. body: the
# net that the ring ties to, the kind's supply (vss, vdd) unless given
proc group {name kind x0 y0 spec {body ""}} {
    if {$body eq ""} {set body [expr {$kind eq "n" ? "vss" : "vdd"}]}
    set n [expr {([llength $spec] - 1) / 2}]
    set y [expr {$y0 + [lindex $spec 0] + 1.15}]
    set x2 $x0
    set rows {}
    for {set k 0} {$k < $n} {incr k} {
        set row [lindex $spec [expr {2 * $k + 1}]]
        set flip [expr {[lindex $row 0] eq "flip"}]
        if {$flip} {set row [lrange $row 1 end]}
        set h 0
        foreach it $row {
            if {[lindex $it 0] ni {+ @}} {lassign $::cb([lindex $it 1]) - b1 - b2; set h [expr {max($h, $b2 - $b1)}]}
        }
        if {$k > 0} {set y [expr {$y + [lindex $spec [expr {2 * $k}]]}]}
        set x $x0
        set prev ""
        set real [lsearch -all -not -regexp $row {^[+@] }]
        set first [lindex $real 0]
        set last [lindex $real end]
        set i -1
        foreach it $row {
            incr i
            lassign $it key c nets
            if {$key eq "+"} {set x [expr {$x + $c}]; continue}
            if {$key eq "@"} {set x $c; set prev ""; continue}
            lassign $::cb($c) b0 b1 b2 b3
            set r1 [expr {[lindex $::cw($c) 0] eq "r"}]
            set r2 [expr {[lindex $prev 0] eq "r"}]
            set gap [expr {$r1 && $r2 ? 0.4 : ($r1 || $r2 ? 0.8 : 0.3)}]
            if {$prev ne ""} {set x [expr {$x + $gap}]}
            set ox [g [expr {$x - $b0}]]
            set oy [g [expr {$flip ? $y + $b3 : $y - $b1}]]
            box values $ox $oy $ox $oy
            getcell agc_$c child 0 0 [expr {$flip ? "v" : "0"}]
            identify [expr {$key eq "-" ? "dummy" : $key}]_[incr ::ninst]
            select clear
            if {$key eq "-"} {set nets [expr {$i == $first ? "w" : ($i == $last ? "e" : "i")}]}
            lappend ::cells [list $name $key $c $ox $oy $flip $nets [expr {$y + ($b3 - $b1) / 2.0}]]
            set x [expr {$x + $b2 - $b0}]
            set prev $::cw($c)
        }
        set x2 [expr {max($x2, $x)}]
        lappend rows [list $y [expr {$y + $h}] $flip]
        set y [expr {$y + $h}]
    }
    set top [expr {$y + [lindex $spec end] + 1.15}]
    # channels: c0 below the ring, ck between rows k-1 and k, cn above the ring
    set r 0.8
    set rb [expr {[lindex $rows 0 0] - $r}]
    set rt [expr {[lindex $rows end 1] + $r}]
    set ::chan($name,0) [list $y0 [expr {$rb - 0.35}]]
    for {set k 1} {$k < $n} {incr k} {
        set ::chan($name,$k) [list [expr {[lindex $rows [expr {$k - 1}] 1] + 0.1}] [expr {[lindex $rows $k 0] - 0.1}]]
    }
    set ::chan($name,$n) [list [expr {$rt + 0.35}] $top]
    set ::ring($name) [list $kind [expr {$x0 - $r}] $rb [expr {$x2 + $r}] $rt $body]
    box values [g [expr {$x0 - $r}]] [g $rb] [g [expr {$x2 + $r}]] [g $rt]
    if {$kind eq "n"} {sg13g2::subconn_guard_draw} else {sg13g2::nwell_draw}
    set ::rows($name) $rows
    return [list $x2 $top]
}

# terminal requests of every placed cell: {net group channel side x y}; side lo: the stub
# rises from the row under the channel, hi: it drops from the row above
proc terminals {} {
    foreach c $::cells {
        lassign $c grp key cell ox oy flip nets ymid
        set k 0
        foreach r $::rows($grp) {
            if {$ymid > [lindex $r 0] && $ymid < [lindex $r 1]} break
            incr k
        }
        set s [expr {$flip ? -1 : 1}]
        lassign $::cb($cell) b0 b1 b2 b3
        set down [expr {$flip ? $k + 1 : $k}]
        set up [expr {$flip ? $k : $k + 1}]
        set dside [expr {$flip ? "lo" : "hi"}]
        set uside [expr {$flip ? "hi" : "lo"}]
        if {$key eq "-"} {
            # a dummy: one metal1 sheet over it, tied to the ring on the nearer side
            set xa [expr {$ox + $b0 + 0.02}]; set xb [expr {$ox + $b2 - 0.02}]
            set ya [expr {$oy + $s * $b1}]; set yb [expr {$oy + $s * $b3}]
            rect m1 $xa [expr {min($ya, $yb) + 0.05}] $xb [expr {max($ya, $yb) - 0.05}]
            lassign $::ring($grp) - rx1 - rx2 - body
            if {$nets eq "i"} {
                # inside a row: a via down to its supply's track
                set xm [expr {($xa + $xb) / 2}]
                rect via1 [expr {$xm - 0.1}] [expr {$ymid - 0.1}] [expr {$xm + 0.1}] [expr {$ymid + 0.1}]
                lappend ::req [list $body $grp $down $dside $xm $ymid 1]
                continue
            }
            set xr [expr {$nets eq "w" ? $rx1 : $rx2}]
            rect m1 $xr [expr {$ymid - 0.2}] [expr {($xa + $xb) / 2}] [expr {$ymid + 0.2}]
            continue
        }
        lassign $::cw($cell) nf p w
        if {$nf eq "r"} {
            lassign $nets top bot
            lappend ::req [list $top $grp $up $uside $ox [expr {$oy + $s * ($b3 - 0.19)}] 0]
            lappend ::req [list $bot $grp $down $dside $ox [expr {$oy + $s * ($b1 + 0.19)}] 0]
            continue
        }
        lassign $nets d gn sn
        set yc [expr {$oy - $s * 0.095}]
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {$ox + ($j - $nf / 2.0) * $p}]
            if {$nf == 1} {set x [expr {$ox + ($j - 0.5) * $p}]}
            set net [expr {$j % 2 ? $sn : $d}]
            if {$::cv($cell)} {
                # the script's own via at the contact's far end, clear of the gate's
                set hm [expr {max($w, 0.3) - 0.14}]
                set yv [expr {$yc - $s * (max($hm, 0.21) / 2 - 0.095)}]
                if {$hm < 0.3} {set yv $yc}
                rect m1 [expr {$x - 0.15}] [expr {$yv - 0.2}] [expr {$x + 0.15}] [expr {$yv + 0.2}]
                rect via1 [expr {$x - 0.1}] [expr {$yv - 0.1}] [expr {$x + 0.1}] [expr {$yv + 0.1}]
                set yc2 $yv
            } else {set yc2 $yc}
            lappend ::req [list $net $grp $down $dside $x $yc2 $::cv($cell)]
        }
        set yg [expr {$oy + $s * ($b3 - 0.15)}]
        if {$::cv($cell)} {
            if {$p > 10} {rect m1 [expr {$ox - 0.3}] [expr {$yg - 0.105}] [expr {$ox + 0.3}] [expr {$yg + 0.105}]} else {
                # clear of the contacts' metal1 below
                set yg [expr {$yg + $s * 0.05}]
                rect m1 [expr {$ox - 0.105}] [expr {$yg - 0.145}] [expr {$ox + 0.105}] [expr {$yg + 0.145}]
            }
            rect via1 [expr {$ox - 0.1}] [expr {$yg - 0.1}] [expr {$ox + 0.1}] [expr {$yg + 0.1}]
        } elseif {$nf > 1} {
            # the gate strip's via pads leave notches beside a stub: fill the strip out
            set hx [expr {$nf * $p / 2.0 - 0.1}]
            rect m2 [expr {$ox - $hx}] [expr {$yg - 0.145}] [expr {$ox + $hx}] [expr {$yg + 0.145}]
        }
        if {$gn ne "*"} {lappend ::req [list $gn $grp $up $uside $ox $yg $::cv($cell)]}
    }
}

# tracks: a request's stubs joined on metal3 in its channel, packed from the side its stubs
# come from, and carried on to the net's trunk (metal4) where it has one
proc trunk_of {net x {grp ""}} {
    if {[dict exists $::pick $grp,$net]} {return [dict get $::pick $grp,$net]}
    if {![dict exists $::trunk $net]} {return ""}
    set best ""
    foreach t [dict get $::trunk $net] {
        if {$best eq "" || abs($t - $x) < abs($best - $x)} {set best $t}
    }
    return $best
}
proc tracks {} {
    # one track a net, channel and side
    foreach r $::req {
        lassign $r net grp ch side x y cv
        # a supply's stubs from below and from above take a track each, nearest their rows
        set k [list $net {*}$::chan($grp,$ch)]
        if {$net in {vss vdd}} {lappend k $side}
        dict lappend tr $k [list $x $y $cv $side $grp $ch]
    }
    set all [dict keys $tr]
    set keys [concat [lsearch -all -inline -regexp $all {^(vss|vdd) }] [lsearch -all -inline -regexp $all {^(fb|fq) }] \
        [lsearch -all -inline -not -regexp $all {^(vss|vdd|fb|fq) }]]
    foreach key $keys {
        set stubs [dict get $tr $key]
        lassign $key net
        lassign [lindex $stubs 0] - - - - grp ch
        set nlo [llength [lsearch -all -index 3 $stubs lo]]
        set side [expr {2 * $nlo >= [llength $stubs] ? "lo" : "hi"}]
        lassign $::chan($grp,$ch) lo hi
        set xs [lmap s $stubs {lindex $s 0}]
        set xm [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set t [trunk_of $net $xm $grp]
        set all $xs
        if {$t ne ""} {lappend all $t}
        if {[dict exists $::east $net] && [dict get $::east $net] eq "$grp,$ch"} {lappend all $::W}
        set x1 [expr {[tcl::mathfunc::min {*}$all] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$all] + 0.25}]
        if {$x2 > $::W} {set x2 $::W; }
        set y ""
        set ::whys ""
        for {set i 0} {1} {incr i} {
            set yy [expr {$side eq "lo" ? $lo + 0.3 + 0.6 * $i : $hi - 0.3 - 0.6 * $i}]
            if {$yy < $lo + 0.25 || $yy > $hi - 0.25} break
            # stubs must not pass other stubs on metal2 either
            set ok [free m3 $net $x1 [expr {$yy - 0.15}] $x2 [expr {$yy + 0.15}]]
            foreach s $stubs {
                lassign $s sx sy
                if {!$ok} break
                set ok [free m2 $net [expr {$sx - 0.1}] [expr {min($sy, $yy) - 0.1}] [expr {$sx + 0.1}] [expr {max($sy, $yy) + 0.1}]]
            }
            if {$ok} {set y $yy; break}
            append ::whys " | [g $yy]: $::why"
        }
        if {$y eq ""} {error "no track for $net in $grp channel $ch ($side), x [g $x1] to [g $x2], y $lo $hi: $::whys"}
        put m3 $net $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        if {$x2 >= $::W} {set ::eastY($net) $y}
        # the fast attack's slow nodes keep the tracks beside them free: their neighbours' coupling
        # counts double as they swing the other way
        if {$net in {fb fq}} {
            foreach dy {-0.6 0.6} {lappend ::occ(m3) [list keep $x1 [expr {$y + $dy - 0.15}] $x2 [expr {$y + $dy + 0.15}]]}
        }
        foreach s $stubs {
            lassign $s sx sy cv
            set e [expr {$cv ? 0.145 : 0.1}]
            put m2 $net [expr {$sx - 0.1}] [expr {min($sy, $y) - ($sy < $y ? $e : 0.15)}] [expr {$sx + 0.1}] [expr {max($sy, $y) + ($sy > $y ? $e : 0.15)}]
            rect via2 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
        }
        if {$t ne ""} {lappend ::tap($net,$t) $y}
    }
}

# block: the west strip (the so, vdn and vx capacitors, drops), a 10 x 5 array of 30.8 um pitch,
# the east channel (drops); vss strap south, vdd strap north
set W 322.5
set H 161.2
set cells {}
set req {}

# groups, west to east. nets as in design/agc.sp; * a gate wired by hand
# fast attack: the pair of in and idum as a cross-quad between dummies, the lower row upside
# down, so that every drain and source faces the channel between the rows (fs, fb a few um
# long) and the gates face out; the tail (XFT) and the output stage (XFU, XFQ, XFP) west of it.
# Its nmos (XHB, the start-up hold's clamp on fb, then XFK, XFN) east of it, 2.6 um clear of its
# ring so that the east edge keeps the nwell space to the vp group; their drains on the same
# channel, hb's track west to its own trunk at 27.3 beside the ring. The pair stays at 19.2, under
# the in and idum ports; the group starts as far west of it as the output stage needs
set yfa 134.6
set w1 [expr {[lindex $cb(p05l1) 2] - [lindex $cb(p05l1) 0] + [lindex $cb(p32l1) 2] - [lindex $cb(p32l1) 0]}]
set w2 [expr {[lindex $cb(p4l26x4) 2] - [lindex $cb(p4l26x4) 0] + [lindex $cb(p2l26) 2] - [lindex $cb(p2l26) 0]}]
set xpair 19.2
set xfa [g [expr {$xpair - 0.6 - max($w1, $w2)}]]
lassign [group fa p $xfa $yfa [string map [list XPAIR $xpair] {
    2.6
    {flip {XFU p05l1 {fq vbp vdd}} {XFT p32l1 {fs vbp vdd}} {@ XPAIR} {- dp2l26} {XFA1 p2l26 {vss * fs}} {XFB1 p2l26 {fb * fs}} {- dp2l26}}
    7.6
    {{XFQ p2l26 {fq fq vdd}} {XFP p4l26x4 {vx fq vdd}} {@ XPAIR} {- dp2l26} {XFB2 p2l26 {fb * fs}} {XFA2 p2l26 {vss * fs}} {- dp2l26}}
    3.2
}]] x y
lassign $chan(fa,1) lo hi
lassign [group fk n [expr {$x + 2.6}] $lo [list [expr {$hi - $lo}] {{XHB n05l13 {fb hb vss}} {XFK n28l5 {fb vbn vss}} {XFN n4l26x2 {fq fb vss}}} 2.0]] x y
set chan(fk,0) $chan(fa,1)
# the V-to-I: vagc into a current, mirrored into vx
lassign [group vp p 36.0 149.0 {
    2.0 {{- dp4l5x} {XPV1 p4l5x4 {iv iv vdd}} {XPV2 p4l5x4 {vx iv vdd}} {- dp4l5x}} 0.8
}] x y
lassign [group vn n 36.0 127.4 {
    3.2 {{XMV n5l5x4 {iv vagc sv}} {XRV r05l115 {sv vss}} {XND n1l13 {vx vx vss}} {XBX n2l2 {vx vbn vss}} {XGV n05l13 {vbg vx vss}}} 3.2
}] x y
# the dump's replicas: sinks XNR, XNR2 under cascodes XMCQ, XMCR (crossed), then the servo's pair
lassign [group dn n 60.0 106.0 {
    1.4
    {{@ 60.575} {XRNR r125l25 {snr vss}} {@ 63.785} {XRNR2 r125l25 {snq vss}} {@ 73.6} {XRXQ r05l1155 {xq vda}} {XRXR r05l1155 {xr vda}}}
    5.6
    {{- dn5l5} {XNR n5l5 {dr sgn snr}} {XNR2 n5l5 {dq sgn snq}} {- dn5l5} {XNV n43l13 {dr vx vss}} {XSN n1l2 {vdump vbn vss}} {XSN2 n1l2 {vdn vbn vss}}}
    5.0
    {{- dn5l13} {XMCQ n5l13 {xq vda dq}} {XMCR n5l13 {xr vda dr}} {- dn5l13} {XMDR n5l13x4 {vda vdump dr}}}
    3.8
    {{- dn4l5} {XSA1 n4l5 {so dq st}} {XSA2 n4l5 {sq dr st}} {- dn4l5} {XST n05l4 {st vbn vss}}}
    2.0
}] x y
lassign [group sp p 82.0 140.0 {
    3.2 {{XSL1 p2l1 {sq sq vdd}} {XSL2 p2l1 {so sq vdd}} {XSP p4l5 {vdump so vdd}} {XPB p16l1 {dr vbp vdd}}} 2.0
}] x y
# level: the replicas of the DC loop's sinks and the error mirror, vref's diode
lassign [group ln n 150.0 66.0 {
    1.4
    {{@ 150.575} {XRLP r125l25 {slp vss}} {@ 153.785} {XRLN r125l25 {sln vss}} {@ 155.44} {XRA r05l52 {err vref}}}
    4.0
    {{- dn5l5} {XLP n5l5 {err sgp slp}} {XLN n5l5 {ln sgn sln}} {- dn5l5} {+ 0.4} {XDR n4l5x2 {vref vbn vss}}}
    2.0
}] x y
lassign [group lp p 150.0 90.0 {
    2.6
    {{- dp4l5} {XPR1 p4l5 {vref vref vdd}} {XPL1a p4l5 {ln ln vdd}} {XPL2a p4l5 {err ln vdd}} {XPL2b p4l5 {err ln vdd}} {XPL1b p4l5 {ln ln vdd}} {XPR2 p4l5 {vref vref vdd}} {- dp4l5} {XPTH p4l1 {err vbp vdd}}}
    2.0
}] x y
# integrator: the pair A B B A over its tail
lassign [group ip n 196.0 66.0 {
    1.4
    {{XIT n12l20 {it vbn vss}}}
    2.6
    {{- dn5l15} {XIA1a n5l15 {ia err it}} {XIA2a n5l15 {ib vref it}} {XIA2b n5l15 {ib vref it}} {XIA1b n5l15 {ia err it}} {- dn5l15}}
    1.4
}] x y
# the integrator's pmos mirror: XIL1 (A), XIL2 (B), XIL4 (C) ten fingers each and XIL3 (E) one,
# point-symmetric about the array's centre, spare fingers on vdd
set A {XIL1 p1l20 {ia ia vdd}}
set B {XIL2 p1l20 {ib ib vdd}}
set C {XIL4 p1l20 {im ia vdd}}
set E {XIL3 p1l20 {vagc ib vdd}}
set X {XILX p1l20 {vdd vdd vdd}}
set rowsp {}
foreach pat {{A B C C B A} {B C A A C B} {X C X B A X} {X A B E C X} {B C A A C B} {A B C C B A}} {
    set r [list {- dp1l20}]
    foreach k $pat {lappend r [set $k]}
    lappend r {- dp1l20}
    lappend rowsp 4.6 $r
}
lassign [group mp p 14.0 4.0 [concat 2.6 [lrange $rowsp 1 end] 1.4]] x y
# its nmos mirror: XIN1 (N) ten fingers and XIN2 (E) one
set N {XIN1 n1l20 {im im vss}}
set E {XIN2 n1l20 {vagc im vss}}
set X {XINX n1l20 {vss vss vss}}
set rowsn {}
foreach pat {{N N X E N N} {N N N N N N}} {
    set r [list {- dn1l20}]
    foreach k $pat {lappend r [set $k]}
    lappend r {- dn1l20}
    lappend rowsn 2.0 $r
}
lassign [group mn n 14.0 [expr {$y + 0.8}] [concat $rowsn 0.8]] x y
# start-up hold
lassign [group hp p 14.0 80.0 {2.0 {{XHI p03l20 {hc vbp vdd}} {XHP p1l5 {hb hc vdd}}} 1.4}] x y
lassign [group hn n 14.0 72.0 {2.0 {{XHN n1l5 {hb hc vss}} {XHK n2l13 {vagc hb vss}}} 1.4}] x y
# its re-arm on a loss of supply east of it, under hp's vdd track: XRK, the pull-down XRP, XRQ and
# vh's diode and gate capacitor in a row, and the switches XRS, XRO above them in a well of their
# own, tied to vh; the supply's level (tg, tx, ok) east of them, its nmos in a row level with
# theirs, its pmos above
lassign [group rn n 38.0 64.6 {3.0 {{XRC n2l2 {vss vh vss}} {XRK n1l5 {hc dg vss}} {XRD n1l2 {vdd vdd vh}} {XRP n05l4 {dg vdd dp}} {XRQ n05l4 {dp ok vss}}} 1.4}] x y
set yr [expr {$y + 0.8}]
lassign [group rp p 38.0 $yr {1.4 {{XRS p1l5 {dg vdd vh}} {XRO p1l5 {dg ok vh}}} 1.6} vh] x y
lassign [group tn n 58.0 64.6 {3.0 {{XTL n015l20 {tg vdd vss}} {XTN n05l1 {tx tg vss}} {XTI n05l5 {ok tx vss}}} 2.0}] x y
lassign [group tp p 53.0 $yr {2.6 {{XTD p05l5 {tg tg vdd}} {XTU p03l20 {tx vss vdd}} {XTJ p05l5 {ok tx vdd}}} 2.0}] x y
# pumps, east: the attack's pump diode chain, the two comparators, the release's inverter
lassign [group pn n 236.0 40.0 {
    1.4 {{XPLC n015l80 {pl3 pu vss}}} 2.0 {{XPLB n015l80 {pl2 pu pl3}}} 2.0 {{XPLA n015l80 {pl1 pu pl2}}} 2.0 {{XPL n015l80 {pu pu pl1}}}
    7.6
    {{XUT n1l1 {ut vbn vss}} {XUA n4l1 {uo fp ut}} {XUB n4l1x3 {ub fn ut}} {+ 1.0} {XDT n1l1 {dt vbn vss}} {XDA n4l1 {do fn dt}} {XDB n4l1x3 {db fp dt}} {+ 1.0} {XDI n05l5 {di do vss}} {XNK n2l5 {pd di nk}} {XNKS n16l5 {nk vbn vss}} {XHU n2l13 {pu hb vss}} {XHD n2l13 {vdd hb pd}}}
    3.8
}] x y
lassign [group pp p 236.0 [expr {$y + 1.0}] {
    1.4 {{XPDL p015l80 {pd pd vdd}}} 5.8
    {{XUL1 p2l1 {ub ub vdd}} {XUL2 p2l1 {uo ub vdd}} {XPK p4l1x3 {pu uo pk}} {XPKS p32l1x5 {pk vbp vdd}} {+ 1.0} {XDL1 p2l1 {db db vdd}} {XDL2 p2l1 {do db vdd}} {XDJ p1l5 {di do vdd}}}
    3.2
}] x y


# trunks (metal4): the x of each net's; vss trunks run down to the south strap, vdd up to the
# north strap, the ports of the north edge up to it
set trunk {
    vss {12.3 VSSF 50.1 58.6 147.8 194.0 234.6}
    vdd {12.9 50.7 81.0 171.0 234.0 3.0}
    fb FB  fq FQ
    vbp {26.4 78.4 168.4 232.8}  hc 6.5  hb {18.4 27.3 233.4}  vagc {53.3 100.0 15.8}
    vh 40.0  dg 41.5  ok 51.9  tx 56.2  tg 57.0
    sv 48.2  vbg 48.8  iv 49.4  vx {51.5 9.5}  vbn {VBN 52.7 79.0 160.0 206.8 232.2}
    vdump 58.0  dr 74.2  dq 74.8  so {75.4 6.5}  sq 76.0  vda {76.6 7.1}  xq 77.2  xr 77.8  vdn {88.0 7.7}
    sgn 159.4  sgp 160.6  ln 148.4  err 171.6  vref 172.2  ia 188.6  ib 189.2  im 189.8  it 194.6
    ub 238.9  uo 239.5  db 254.0  di 257.0  do 259.3  pl1 317.0  pl2 235.6  pl3 317.6  pu 321.0  pd 321.6
}
# fb's trunk beside XHB's gate, fq's inside the ring's west side, clear of vdd's at 12.9
set fkr [lindex $ring(fk) 3]
set trunk [string map [list FB [g [expr {[lindex $ring(fk) 1] + 1.2}]] FQ [g [expr {[lindex $ring(fa) 1] + 0.85}]] VBN [g [expr {$fkr + 0.6}]] VSSF [g [expr {$fkr + 1.2}]]] $trunk]
set north {vdump vdn vx vbg vda}
# where a group's track must take another trunk than the nearest
set pick {vn,vagc 53.3 fa,vx 51.5}
set east {fp pn,5 fn pn,5}
# buses (metal3) that join a net's trunks: net y x1 x2
set bus {
    vbn 103.0 VBN 322.5
    sgp 88.4 160.6 322.5
    sgn 89.2 159.4 322.5
    vbp 104.0 26.4 322.5
    hb 60.5 18.4 233.4
    vagc 64.0 15.8 100.0
    so 119.5 6.5 75.4
    vdn 117.5 7.7 88.0
    vda 110.0 7.1 76.6
    vx 125.5 9.5 51.5
}
set bus [string map [list VBN [g [expr {$fkr + 0.6}]]] $bus]
foreach {net y x1 x2} $bus {
    put m3 $net [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {min($x2 + 0.15, $W)}] [expr {$y + 0.15}]
    foreach t [dict get $trunk $net] {if {$t >= $x1 - 0.01 && $t <= $x2 + 0.01} {lappend tap($net,$t) $y}}
}

# ring ties: each ring's side nearer a trunk of its body net, at the first row's middle
foreach grp [array names ring] {
    lassign $ring($grp) - x1 y1 x2 y2 net
    set y [expr {([lindex $rows($grp) 0 0] + [lindex $rows($grp) 0 1]) / 2.0}]
    set best ""
    foreach t [dict get $trunk $net] {
        foreach x [list $x1 $x2] {
            if {$best eq "" || abs($t - $x) < abs([lindex $best 0] - [lindex $best 1])} {set best [list $t $x]}
        }
    }
    lassign $best t x
    if {abs($t - $x) > 3} {error "ring $grp: no $net trunk near its sides"}
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via $net 1 3 $x $y
    put m3 $net [expr {min($x, $t) - 0.2}] [expr {$y - 0.15}] [expr {max($x, $t) + 0.2}] [expr {$y + 0.15}]
    lappend tap($net,$t) $y
}

terminals
# the pair's gates: in on XFA1 (lower row, west) and XFA2 (upper row, east), idum on XFB1 and
# XFB2, the mirror image. Below the pair each gate runs out to its net's trunk on its own side;
# above it the two nets cross at the axis on two tracks, in on metal4 and idum on metal2. The
# trunks (metal4) rise to the ports, mirrored about the axis
foreach c $cells {
    lassign $c grp key cell ox oy flip
    if {$key in {XFA1 XFB1 XFA2 XFB2}} {
        lassign $cb($cell) - - - b3
        set gx($key) $ox
        set gy($key) [expr {$flip ? $oy - $b3 + 0.15 : $oy + $b3 - 0.15}]
    }
}
set xc [expr {($gx(XFA1) + $gx(XFB1)) / 2.0}]
set e 0.35
set d 1.2
lassign $chan(fa,0) lo hi
set y0 [expr {$hi - 0.5}]
lassign $chan(fa,2) lo hi
set y1 [expr {$lo + 0.5}]
set y2 [expr {$lo + 1.9}]
set ym [expr {($y1 + $y2) / 2.0}]
foreach key {XFA1 XFB1 XFA2 XFB2} net {in idum in idum} y [list $y0 $y0 $y1 $y1] {
    put m2 $net [expr {$gx($key) - 0.1}] [expr {min($gy($key), $y) - 0.15}] [expr {$gx($key) + 0.1}] [expr {max($gy($key), $y) + 0.15}]
    rect via2 [expr {$gx($key) - 0.1}] [expr {$y - 0.1}] [expr {$gx($key) + 0.1}] [expr {$y + 0.1}]
}
put m3 in [expr {$xc - $d - 0.2}] [expr {$y0 - 0.15}] [expr {$gx(XFA1) + 0.25}] [expr {$y0 + 0.15}]
put m3 idum [expr {$gx(XFB1) - 0.25}] [expr {$y0 - 0.15}] [expr {$xc + $d + 0.2}] [expr {$y0 + 0.15}]
put m3 in [expr {$xc + $e - 0.15}] [expr {$y1 - 0.15}] [expr {$gx(XFA2) + 0.25}] [expr {$y1 + 0.15}]
put m3 idum [expr {$gx(XFB2) - 0.25}] [expr {$y1 - 0.15}] [expr {$xc - $e + 0.15}] [expr {$y1 + 0.15}]
put m3 in [expr {$xc - $d - 0.2}] [expr {$y2 - 0.15}] [expr {$xc - $e + 0.15}] [expr {$y2 + 0.15}]
put m3 idum [expr {$xc + $e - 0.15}] [expr {$y2 - 0.15}] [expr {$xc + $d + 0.2}] [expr {$y2 + 0.15}]
# in from (xc + e, y1) to (xc - e, y2) on metal4, idum from (xc - e, y1) to (xc + e, y2) on metal2
foreach {net layer lo_ hi_} {in m4 via3 via3 idum m2 via2 via2} s {1 -1} {
    set xa [expr {$xc + $s * $e}]
    set xb [expr {$xc - $s * $e}]
    put $layer $net [expr {$xa - 0.15}] [expr {$y1 - 0.15}] [expr {$xa + 0.15}] [expr {$ym + 0.15}]
    put $layer $net [expr {min($xa, $xb) - 0.15}] [expr {$ym - 0.15}] [expr {max($xa, $xb) + 0.15}] [expr {$ym + 0.15}]
    put $layer $net [expr {$xb - 0.15}] [expr {$ym - 0.15}] [expr {$xb + 0.15}] [expr {$y2 + 0.15}]
    rect $lo_ [expr {$xa - 0.1}] [expr {$y1 - 0.1}] [expr {$xa + 0.1}] [expr {$y1 + 0.1}]
    rect $hi_ [expr {$xb - 0.1}] [expr {$y2 - 0.1}] [expr {$xb + 0.1}] [expr {$y2 + 0.1}]
}
foreach net {in idum} x [list [expr {$xc - $d}] [expr {$xc + $d}]] {
    put m4 $net [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] $H
    rect via3 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y2 - 0.1}] [expr {$x + 0.1}] [expr {$y2 + 0.1}]
    set port($net) [list m4 $x [expr {$H - 0.2}]]
}
tracks

# capacitors: the array's units, top net and bottom net by letter
set cx0 12.0
set cy0 3.6
set cp 30.8
set grid {
    {D D D D D D D D D D}
    {A A A A D D D D D D}
    {H H A A A A U U U U}
    {M M N N U U U U U U}
    {M M N N U U U U U U}
}
set top {D pd A vagc H hc M vdump N vdn U pu}
set bot {D vagc A vss H vss M vss N vss U vagc}
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        set k [lindex $grid $r $c]
        set x [expr {$cx0 + $cp * $c + 15.1}]
        set y [expr {$cy0 + $cp * $r + 15.1}]
        box values [g $x] [g $y] [g $x] [g $y]
        getcell agc_[expr {$k eq "H" ? "c2828" : "c29"}] child 0 0
        identify X[string map {D CD A CI H HC M SD N SD2 U CU} $k]_[incr ninst]
        select clear
        set plate($r,$c) [list $k $x $y]
    }
}
# joins: tabs of topmetal1 between units of one top net, of metal5 between units of one bottom
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        lassign $plate($r,$c) k x y
        foreach {dr dc} {0 1 1 0} {
            set r2 [expr {$r + $dr}]; set c2 [expr {$c + $dc}]
            if {![info exists plate($r2,$c2)]} continue
            lassign $plate($r2,$c2) k2 x2 y2
            set ax [expr {$dc ? 0 : 2.5}]; set ay [expr {$dr ? 0 : 2.5}]
            if {[dict get $top $k] eq [dict get $top $k2]} {rect m6 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x2 + $ax}] [expr {$y2 + $ay}]}
            if {[dict get $bot $k] eq [dict get $bot $k2]} {rect m5 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x2 + $ax}] [expr {$y2 + $ay}]}
        }
    }
}
# a drop: topmetal1 from (x1, y1) to the pad at (x, y), topvia1 onto a metal5 pad, via4 down
proc drop {net x y x1 y1 {down 1}} {
    set a [expr {abs($x - $x1) > abs($y - $y1)}]
    if {$a} {rect m6 $x1 [expr {$y - 0.82}] [expr {$x + ($x > $x1 ? 0.63 : -0.63)}] [expr {$y + 0.82}]} else {
        rect m6 [expr {$x - 0.82}] $y1 [expr {$x + 0.82}] [expr {$y + ($y > $y1 ? 0.63 : -0.63)}]
    }
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    if {$down} {
        rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        put m4 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        lappend ::dtap($net,[g $x]) $y
    }
}
set yn 157.6
drop vdump 58.0 $yn 58.0 156.0
drop vdn 88.0 $yn 88.0 156.0
drop hc 6.5 80.3 13.6 80.3
drop pu 321.0 80.3 318.0 80.3
drop pd 321.6 49.5 318.0 49.5
# XCI's top plates onto the integrating node's bottom plates: a metal5 spur down the west strip
drop vagc 6.5 49.5 13.0 49.5 0
rect m5 6.1 20.0 6.9 49.5
rect m5 6.1 20.0 13.0 21.0
# west strip: XSO (so over vdd) and XSE2 (vdn over vda)
box values 5.9 130.0 5.9 130.0
getcell agc_c8 child 0 0
identify XSO
box values 6.0 140.0 6.0 140.0
getcell agc_c28 child 0 0
identify XSE2
select clear
drop so 6.5 124.5 6.5 127.0
rect m6 4.8 139.0 8.52 144.82
drop vdn 7.7 144.0 7.7 142.0
foreach {net x y} {vdd 3.0 130.0 vda 7.1 140.0} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    lappend dtap($net,$x) $y
}
# XCX (vx over vss) in two units below XSO: their metal5 one plate with the M unit's to the
# east (vss), their topmetal1 joined and dropped under them onto vx's trunk, which a bus takes
# east to the port's
foreach k {1 2} y {106.4 117.4} {
    box values 6.7 $y 6.7 $y
    getcell agc_c92 child 0 0
    identify XCX_$k
}
select clear
rect m5 1.5 101.2 12.2 122.6
rect m6 2.3 110.8 11.1 113.0
drop vx 9.5 98.0 9.5 102.5

# trunks: metal4 from their lowest to their highest tap, on to a strap or a north port
set vias4 {}
dict for {net xs} $trunk {
    foreach x $xs {
        set x [g $x]
        if {![info exists tap($net,$x)]} {set tap($net,$x) {}}
        set ys $tap($net,$x)
        if {[info exists dtap($net,$x)]} {lappend ys {*}$dtap($net,$x)}
        if {$ys eq ""} {puts "unused trunk $net $x"; continue}
        if {$net eq "vss"} {lappend ys 0.5}
        if {$net eq "vdd"} {lappend ys [expr {$H - 0.5}]}
        if {$net in $north && $x == [g [lindex $xs 0]]} {lappend ys $H; set port($net) [list m4 $x [expr {$H - 0.2}]]}
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        put m4 $net [expr {$x - 0.15}] [expr {$y1 - ($y1 > 0.5 ? 0.15 : 0)}] [expr {$x + 0.15}] [expr {$y2 + ($y2 < $H - 0.1 ? 0.15 : 0)}]
        # two tracks of one net that overlap at the trunk take one via
        set last -1e9
        foreach y [lsort -real $tap($net,$x)] {
            if {$y - $last < 0.45} continue
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            set last $y
        }
        if {$net eq "vss"} {foreach y {1.0 2.0} {lappend vias4 $x $y}}
        if {$net eq "vdd"} {foreach y [list [expr {$H - 2.0}] [expr {$H - 1.0}]] {lappend vias4 $x $y}}
        set span($net,$x) [list $y1 $y2]
    }
}
# bottom plates onto their trunks: two via4s under each unit that a trunk of its net crosses
foreach key [array names plate] {
    lassign $plate($key) k px py
    set net [dict get $bot $k]
    foreach x [dict get $trunk $net] {
        set x [g $x]
        set half [expr {$k eq "H" ? 14.74 : 15.1}]
        if {![info exists span($net,$x)] || abs($x - $px) > $half - 0.4} continue
        lassign $span($net,$x) y1 y2
        foreach y [list [expr {$py - 8}] [expr {$py + 8}]] {
            if {$y > $y1 + 0.3 && $y < $y2 - 0.3} {lappend vias4 $x $y}
        }
    }
}
foreach {x y} $vias4 {rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}

# supply straps
rect m5 0 0 $W 3.0
rect m5 0 [expr {$H - 3.0}] $W $H

# ports, labelled under their schematic names on metal stubs at the cell's edge
proc tag {name layer x y} {
    box values [g [expr {$x - 0.05}]] [g [expr {$y - 0.05}]] [g [expr {$x + 0.05}]] [g [expr {$y + 0.05}]]
    label $name c $layer
}
foreach net [array names port] {tag $net {*}$port($net)}
foreach net [array names eastY] {tag $net m3 [expr {$W - 0.1}] $eastY($net)}
foreach {net y x1 x2} $bus {if {$x2 >= $W} {tag $net m3 [expr {$W - 0.1}] $y}}
tag vdd m5 [expr {$W / 2}] [expr {$H - 1.5}]
tag vss m5 [expr {$W / 2}] 1.5
# nets that the benches probe or start (.nodeset), labelled on their own metal
tag vagc m4 100.0 [expr {[lindex $span(vagc,100.0) 0] + 1.0}]
foreach net {fb fq} {
    set x [g [dict get $trunk $net]]
    tag $net m4 $x [expr {([lindex $span($net,$x) 0] + [lindex $span($net,$x) 1]) / 2.0}]
}
foreach o $occ(m3) {
    lassign $o n x1 y1 x2 y2
    if {$n eq "fs"} {tag fs m3 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]; break}
}

select top cell
puts "agc: [select bbox]"
gds write agc
quit -noprompt
