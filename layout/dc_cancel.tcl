# dc_cancel (design/dc_cancel.sp) from the kit's device generators. west, the 10 pF floating
# cap in two anti-parallel columns of four 29 um units, over the two 1.25 Mohm bars as
# interleaved serpentines (p on the even strips, n on the odd); east, the pre-filter caps over
# their bars, and under them three bands: pmos loads with the cm mirror and replica source, the
# pair with its tail between its rows, then the cm pair, the masters and the level shift.
# matched mos share guard rings along a row; pair and loads are cross-quads with dummies.
# metal3 tracks across, metal4 trunks down, metal5 supply straps north and south.

# sizes: mos w is one finger, nf the fingers of one group; rppd strips of w 0.5 um
set size {
    pa  {nmos 6   0.5 4}
    pd  {nmos 6   0.5 1}
    ta  {nmos 4   0.5 6}
    td  {nmos 4   0.5 1}
    lo  {pmos 4   0.5 12}
    lod {pmos 4   0.5 1}
    cl  {pmos 8   0.5 1}
    pr  {pmos 3.2 1   1}
    ms  {nmos 2   0.5 1}
    cm  {nmos 5   0.5 2}
    cmd {nmos 5   0.5 1}
    ct  {nmos 4   0.5 2}
}
# rppd strips: length, count; caps: unit, columns, rows
set bars {rs {120 40} rf {32 6} rl {20 2} rd {2.5 3}}
set caps {cf {29 2 4} cfp {25.46 1 2} cc {26 1 1}}

proc g {v} { expr {round($v / 0.005) * 0.005} }
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}
proc hw {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}
# via stacks from metal a to b, drawn last over the wires: 0.4 pads, one cut a level
set vias {}
proc via {a b x y} { lappend ::vias [list $a $b $x $y] }
# topmetal1 down to metal5
proc tvia {x y} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
# metal3 track at y from x1 to x2, with via2 down at xs; a bridge takes both ends down
proc track {y x1 x2 {xs {}}} {
    hw m3 $y $x1 $x2
    foreach x $xs { via 2 3 $x $y }
}
proc bridge {y x1 x2} { track $y $x1 $x2 [list $x1 $x2] }
# gate stub: metal2 from a gate contact row at yb to a track at yt, on a finger's via, so that
# it leaves no notch beside the gate row's vias
proc stub {x yb yt {w 0.4}} { vw m2 $x $yb $yt $w; via 2 3 $x $yt }
proc tag {net layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $net c $layer
}

# device cells, named dc_cancel_*: geometry from the generators' rules (ring 0.46 in from the
# cell's edge, gate contact rows w/2 + 0.22 from the centre, 80% via strips for l >= 0.42)
proc mos {name kind w l nf} {
    cellname create dc_cancel_$name
    load dc_cancel_$name
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $w l $l nf $nf guard 1 topc 1 botc 1 conn_gates 1 full_metal 0 viasrc 80 viadrn 80]]
    load dc_cancel
    set p [expr {$l + 0.38}]
    dict set ::D $name [dict create nf $nf p $p hw [expr {0.97 + $nf * $p / 2.0}] hh [expr {$w / 2.0 + 1.05}] \
        s [expr {0.4 * ($w - 0.15) + 0.045}] bar [expr {$w / 2.0 + 0.22}]]
}
proc d {name key} { dict get $::D $name $key }
proc put {name x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell dc_cancel_$name child 0 0
}
# a row of cells whose guard rings coincide where they meet; returns the centres
proc row {xc y names} {
    set total [expr {-0.92 * ([llength $names] - 1)}]
    foreach n $names { set total [expr {$total + 2 * [d $n hw]}] }
    set x [expr {$xc - $total / 2.0}]
    set xs {}
    foreach n $names {
        set x [expr {$x + [d $n hw]}]
        put $n $x $y
        lappend xs $x
        set x [expr {$x + [d $n hw] - 0.92}]
    }
    return $xs
}
# the finger next to a group's centre, towards dir
proc finger {name x dir} { expr {[d $name nf] % 2 ? $x : $x + $dir * [d $name p] / 2.0} }
# columns of a group at x: drains (even), sources (odd)
proc cols {name x kind} {
    set out {}
    for {set j [expr {$kind eq "d" ? 0 : 1}]} {$j <= [d $name nf]} {incr j 2} {
        lappend out [expr {$x + ($j - [d $name nf] / 2.0) * [d $name p]}]
    }
    return $out
}
# dummy: a metal1 sheet ties its gate, drain and source to the ring
proc dummy {name x y} {
    set a [expr {[d $name hw] - 0.46}]
    set b [expr {[d $name hh] - 0.46}]
    rect m1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}
proc bar {name l nx} {
    cellname create dc_cancel_$name
    load dc_cancel_$name
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w 0.5 l $l nx $nx bar 0]]
    load dc_cancel
}
proc cap {name w nx ny} {
    cellname create dc_cancel_$name
    load dc_cancel_$name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $w nx $nx ny $ny]]
    load dc_cancel
}
# strip i of nx at x, and its head's y above (1) or below (-1) a centre at y
proc strip {nx i x} { expr {$x + ($i - ($nx - 1) / 2.0) * 0.98} }
proc head {l y side} { expr {$y + $side * ($l / 2.0 + 0.28)} }

if {[file exists dc_cancel.mag]} { file delete dc_cancel.mag }
load dc_cancel
foreach {name s} $size { mos $name {*}$s }
foreach {name s} $bars { bar $name {*}$s }
foreach {name s} $caps { cap $name {*}$s }

# the frame: supply straps, south channel (vbp, vbn, dn, dp), ports' edges
set W 120.0
set H 139.0
rect m5 0 0 $W 2.0
rect m5 0 [expr {$H - 2.0}] $W $H
set ysouth {vbp 3.0 vbn 4.0 dn 5.0 dp 6.0}

# west: the floating cap over the bars
set xF 31.5
set yF 70.0
put cf $xF $yF
put rs $xF $yF
set ht [head 120 $yF 1]
set hb [head 120 $yF -1]
proc rs {i} { strip 40 $i $::xF }
# joins: p at the heads, n one level further out on metal2 risers
foreach y [list $ht $hb] side {1 -1} p {0 2} n {1 3} count {10 9} {
    for {set i 0} {$i < 4 * $count} {incr i 4} {
        bridge $y [rs [expr {$i + $p}]] [rs [expr {$i + $p + 2}]]
        foreach j [list [expr {$i + $n}] [expr {$i + $n + 2}]] { vw m2 [rs $j] $y [expr {$y + $side}] 0.3 }
        bridge [expr {$y + $side}] [rs [expr {$i + $n}]] [rs [expr {$i + $n + 2}]]
    }
}
# ends: dp and dn down to the south channel, sgp and sgn up on metal4 trunks to the north edge
# and into the bottom plates above them (column 1 is sgp's, column 0 sgn's)
vw m2 [rs 0] $hb [dict get $ysouth dp] 0.3
via 2 3 [rs 0] [dict get $ysouth dp]
vw m2 [rs 39] $hb [dict get $ysouth dn] 0.3
via 2 3 [rs 39] [dict get $ysouth dn]
set ybp [expr {$yF - 15.4}]
foreach i {38 1} {
    via 2 4 [rs $i] $hb
    vw m4 [rs $i] $hb [expr {$H - 0.2}]
    via 4 5 [rs $i] $ybp
}
# top plates: column 0 (sgp) from its north tab down to metal4 and east to sgp's trunk, column 1
# (sgn) one level higher and west to sgn's
foreach x [list [expr {$xF - 15.4}] [expr {$xF + 15.4}]] y [list [expr {$H - 5.9}] [expr {$H - 3.9}]] i {38 1} {
    rect m6 [expr {$x - 0.82}] [expr {$yF + 61.0}] [expr {$x + 0.82}] $y
    tvia $x $y
    via 4 5 $x $y
    hw m4 $y $x [rs $i]
}
# the bars' ring to vss
via 1 4 [expr {$xF - 20.38 + 0.34}] 20.0
vw m4 [expr {$xF - 20.38 + 0.34}] 20.0 1.0
via 4 5 [expr {$xF - 20.38 + 0.34}] 1.0

# east: pre-filter caps (bottom plates vss), their bars under them
set xE 91.0
set yC [expr {$yF + 61.6 - 27.26}]
put cfp [expr {$xE - 14}] $yC
put cfp [expr {$xE + 14}] $yC
rect m5 [expr {$xE - 0.8}] [expr {$yF + 58.0}] [expr {$xE + 0.8}] [expr {$yF + 60.0}]
set xvss 119.2
rect m5 [expr {$xE + 27.0}] [expr {$yC + 6.0}] [expr {$xvss + 0.4}] [expr {$yC + 7.5}]
via 4 5 $xvss [expr {$yC + 6.75}]
vw m4 $xvss 1.0 [expr {$yC + 6.75}] 0.8
via 4 5 $xvss 1.0
set yR 110.7
put rf $xE $yR
proc rf {i} { strip 6 $i $::xE }
set rt [head 32 $yR 1]
set rb [head 32 $yR -1]
bridge $rb [rf 0] [rf 1]
bridge $rb [rf 4] [rf 5]
bridge $rt [rf 1] [rf 2]
bridge $rt [rf 3] [rf 4]
foreach i {0 5} {
    via 2 4 [rf $i] $rt
    vw m4 [rf $i] $rt [expr {$H - 0.2}]
}
via 1 5 [expr {$xE - 3.72 + 0.34}] $yR
# fp and fn: channel under the caps, out to the east edge; the cap tops come down to it
set yfp 74.5
set yfn 73.5
hw m3 $yfp [expr {$xE - 14}] [expr {$W - 0.2}]
hw m3 $yfn [expr {$xE - 14}] [expr {$W - 0.2}]
foreach i {2 3} y [list $yfp $yfn] x [list [expr {$xE - 14}] [expr {$xE + 14}]] {
    via 2 4 [rf $i] $rb
    vw m4 [rf $i] $rb $y
    via 3 4 [rf $i] $y
    rect m6 [expr {$x - 0.82}] [expr {$yC - 26.7}] [expr {$x + 0.82}] [expr {$yC - 28.5}]
    tvia $x 75.6
    via 4 5 $x 75.6
    vw m4 $x 75.6 $y
    via 3 4 $x $y
}

# metal4 trunks between the bands
set xt {vdd 62.8 vg 92.2 fp 93.0 fn 93.8 dsn 94.6 dsp 95.4 vbn 96.2 ca 115.2 vref 116.0 vdde 116.8 vbp 118.0}
proc xt {net} { dict get $::xt $net }

# band 1: pmos loads (cross-quad, shared ring line carries vg), cm mirror and replica source
set xP 77.5
set y1 67.6
set y2 [expr {$y1 - 2 * 3.05 + 0.92}]
set s [expr {[d lo s] - 0.2}]
set s2 [expr {[d lo s] - 1.0}]
foreach y [list $y1 $y2] halves {{sp sn} {sn sp}} side {1 -1} {
    lassign [row $xP $y {lod lo lo lod}] xd0 xg0 xg1 xd1
    foreach x [list $xd0 $xd1] { dummy lod $x $y }
    set src [concat [cols lo $xg0 s] [cols lo $xg1 s]]
    track [expr {$y + $side * $s}] [xt vdd] [expr {$xd1 + 1.4}] $src
    via 3 4 [xt vdd] [expr {$y + $side * $s}]
    via 2 3 [expr {$xd0 + 0.44}] [expr {$y + $side * $s}]
    # each row: its outer drain track on the first half's net, the inner on the second
    foreach h $halves yy [list [expr {$y - $side * $s}] [expr {$y - $side * $s2}]] {
        set xg [expr {$h eq [lindex $halves 0] ? $xg0 : $xg1}]
        set net [expr {$h eq "sp" ? "dsp" : "dsn"}]
        track $yy $xd0 [xt $net] [cols lo $xg d]
        via 3 4 [xt $net] $yy
    }
    if {$side > 0} { set xpg [list [finger lo $xg0 1] [finger lo $xg1 -1]] }
}
set yvg [expr {$y2 + 3.05 - 0.46}]
foreach x $xpg { vw m2 $x [expr {$y2 + [d lo bar]}] [expr {$y1 - [d lo bar]}]; via 2 3 $x $yvg }
track $yvg [lindex $xpg 0] [xt vg]
via 3 4 [xt vg] $yvg

set yc 65.0
lassign [row 106.0 $yc {cl cl cl cl}] xc0 xa xb xc1
set xr [expr {$xc1 + [d cl hw] + [d pr hw]}]
put pr $xr $yc
foreach x [list $xc0 $xc1] { dummy cl $x $yc }
set cs [expr {[d cl s] - 0.2}]
track [expr {$yc + $cs}] $xc0 [xt vdde] [list [expr {$xa + 0.44}] [expr {$xb + 0.44}]]
via 2 3 [expr {$xc0 + 0.44}] [expr {$yc + $cs}]
via 3 4 [xt vdde] [expr {$yc + $cs}]
# ca: the diode's drain up to its gate row, both gates joined, east to the trunk
set yg [expr {$yc + [d cl bar]}]
rect m2 [expr {$xa - 0.54}] [expr {$yc + 2.9}] [expr {$xa - 0.34}] [expr {$yg + 0.1}]
rect m2 [expr {$xa - 0.54}] [expr {$yg - 0.2}] [expr {$xa + 0.14}] [expr {$yg + 0.1}]
rect m2 [expr {$xa - 0.44}] [expr {$yg - 0.1}] [expr {$xb + 0.44}] [expr {$yg + 0.1}]
via 2 3 $xa $yg
track $yg $xa [xt ca]
via 3 4 [xt ca] $yg
track [expr {$yc - $cs}] [xt vg] [expr {$xb - 0.44}] [list [expr {$xb - 0.44}]]
via 3 4 [xt vg] [expr {$yc - $cs}]
# replica source: vdd, vref, its gate down to vbp
track [expr {$yc + 1.0}] [expr {$xr + 0.69}] [xt vdde] [list [expr {$xr + 0.69}]]
via 1 3 [expr {$xr + [d pr hw] - 0.34}] [expr {$yc + 1.0}]
via 3 4 [xt vdde] [expr {$yc + 1.0}]
track [expr {$yc - 1.0}] [expr {$xr - 0.69}] [xt vref] [list [expr {$xr - 0.69}]]
via 3 4 [xt vref] [expr {$yc - 1.0}]
stub $xr [expr {$yc - [d pr bar]}] [expr {$yc - 3.2}]
track [expr {$yc - 3.2}] $xr [xt vbp]
via 3 4 [xt vbp] [expr {$yc - 3.2}]

# band 2: the cm cap (vg over vdd), the pair with its tail between its rows
set xcc 77.2
set ycc 42.5
put cc $xcc $ycc
rect m5 [expr {[xt vdd] - 0.5}] [expr {$ycc - 0.5}] [expr {$xcc - 13.4}] [expr {$ycc + 0.5}]
via 4 5 [xt vdd] $ycc
rect m6 [expr {$xcc + 12.3}] [expr {$ycc - 0.82}] [expr {[xt vg] + 0.82}] [expr {$ycc + 0.82}]
tvia [xt vg] $ycc
via 4 5 [xt vg] $ycc

set xq 106.0
set yt 42.5
set ya [expr {$yt + 3.05 + 1.0 + 4.05}]
set yb [expr {$yt - 3.05 - 1.0 - 4.05}]
set sa [expr {[d pa s] - 0.2}]
set sa2 [expr {[d pa s] - 1.0}]
# rows a (top) and b: p n and n p; a's drains up, its source down, b the mirror
foreach y [list $ya $yb] side {1 -1} halves {{dsn dsp} {dsp dsn}} gates {{fp fn} {fn fp}} {
    lassign [row $xq $y {pd pa pa pd}] xd0 xg0 xg1 xd1
    foreach x [list $xd0 $xd1] { dummy pd $x $y }
    track [expr {$y - $side * $sa}] $xd0 $xd1 [concat [cols pa $xg0 s] [cols pa $xg1 s]]
    foreach net $halves yy [list [expr {$y + $side * $sa}] [expr {$y + $side * $sa2}]] xg [list $xg0 $xg1] {
        track $yy [xt $net] $xd1 [cols pa $xg d]
        via 3 4 [xt $net] $yy
    }
    # gates: the first half on the ring line, the second one track out
    foreach net $gates xg [list $xg0 $xg1] k {0 1} {
        set yy [expr {$y + $side * ([d pa hh] - 0.46 + $k)}]
        stub [finger pa $xg [expr {$xg < $xq ? 1 : -1}]] [expr {$y + $side * [d pa bar]}] $yy
        track $yy [xt $net] $xd1
        via 3 4 [xt $net] $yy
    }
    # ring to vss
    set yy [expr {$y - $side * 0.4}]
    via 2 3 [expr {$xd1 + 0.44}] $yy
    track $yy [expr {$xd1 + 0.44}] $xvss
    via 3 4 $xvss $yy
    lappend tails [expr {$y - $side * $sa}]
}
lassign [row $xq $yt {td ta ta td}] xd0 xg0 xg1 xd1
foreach x [list $xd0 $xd1] { dummy td $x $yt }
set st [expr {[d ta s] - 0.2}]
track [expr {$yt + $st}] $xd0 $xd1 [concat [cols ta $xg0 d] [cols ta $xg1 d]]
track [expr {$yt - $st}] $xd0 $xvss [concat [cols ta $xg0 s] [cols ta $xg1 s]]
via 2 3 [expr {$xd1 + 0.44}] [expr {$yt - $st}]
via 3 4 $xvss [expr {$yt - $st}]
vw m4 $xq [lindex $tails 1] [lindex $tails 0]
foreach y [concat $tails [expr {$yt + $st}]] { via 3 4 $xq $y }
set yvb [expr {$yt - 3.05 - 0.5}]
foreach x [list $xg0 $xg1] dir {1 -1} { stub [finger ta $x $dir] [expr {$yt - [d ta bar]}] $yvb }
track $yvb [xt vbn] [finger ta $xg1 -1]
via 3 4 [xt vbn] $yvb

# band 3: cm pair (dp dn against the replica twice, abba) and its tail; masters (diodes)
# with the replica between them over their degeneration; the level shift bars
set ycm 20.0
lassign [row 103.51 $ycm {cmd cm cm cm cm cmd}] xd0 xa1 xb1 xb2 xa2 xd1
set xct [expr {$xd1 + [d cmd hw] + [d ct hw]}]
put ct $xct $ycm
foreach x [list $xd0 $xd1] { dummy cmd $x $ycm }
set sc [expr {[d cm s] - 0.2}]
track [expr {$ycm + $sc}] $xd0 [xt ca] [concat [cols cm $xa1 d] [cols cm $xa2 d]]
via 3 4 [xt ca] [expr {$ycm + $sc}]
track [expr {$ycm + $sc - 0.8}] [xt vg] [lindex [cols cm $xb2 d] end] [concat [cols cm $xb1 d] [cols cm $xb2 d]]
via 3 4 [xt vg] [expr {$ycm + $sc - 0.8}]
track [expr {$ycm - 1.3}] $xd0 [lindex [cols ct $xct d] end] \
    [concat [cols cm $xa1 s] [cols cm $xb1 s] [cols cm $xb2 s] [cols cm $xa2 s] [cols ct $xct d]]
track [expr {$ycm - 0.5}] [expr {$xd1 + 0.44}] $xvss [concat [expr {$xd1 + 0.44}] [cols ct $xct s]]
via 1 3 [expr {$xct + [d ct hw] - 0.34}] [expr {$ycm - 0.5}]
via 3 4 $xvss [expr {$ycm - 0.5}]
stub [finger ct $xct -1] [expr {$ycm - [d ct bar]}] 16.0
track 16.0 [xt vbn] [finger ct $xct -1]
via 3 4 [xt vbn] 16.0
# channel over band 3: vref, dp, dn, dsp, dsn
set ych {vref 24.6 dp 25.4 dn 26.2 dsp 27.0 dsn 27.8}
proc ch {net} { dict get $::ych $net }
foreach x [list $xa1 $xb1 $xb2 $xa2] net {dp vref vref dn} dir {1 1 -1 -1} {
    stub [finger cm $x $dir] [expr {$ycm + [d cm bar]}] [ch $net]
}

set xm 80.0
set ym 14.0
lassign [row $xm $ym {ms ms ms ms ms}] xd0 xdp xdr xdn xd1
foreach x [list $xd0 $xd1] { dummy ms $x $ym }
set xrd [expr {$xm + 0.3}]
set yrd 9.2
put rd $xrd $yrd
set dt [head 2.5 $yrd 1]
set db [head 2.5 $yrd -1]
foreach x [list $xdp $xdr $xdn] net {dp vref dn} i {0 1 2} {
    rect m2 [expr {$x - 0.54}] [expr {$ym + 0.6}] [expr {$x - 0.34}] [expr {$ym + [d ms bar] + 0.1}]
    rect m2 [expr {$x - 0.54}] [expr {$ym + [d ms bar] - 0.2}] [expr {$x + 0.14}] [expr {$ym + [d ms bar] + 0.1}]
    stub $x [expr {$ym + [d ms bar]}] [ch $net]
    via 2 3 [expr {$x + 0.44}] [expr {$ym - 0.585}]
    vw m3 [expr {$x + 0.44}] [expr {$ym - 0.585}] $dt
    hw m3 $dt [expr {$x + 0.44}] [strip 3 $i $xrd]
    via 2 3 [strip 3 $i $xrd] $dt
}
set xv3 86.0
track $db [strip 3 0 $xrd] $xv3 [list [strip 3 0 $xrd] [strip 3 1 $xrd] [strip 3 2 $xrd]]
via 1 3 [expr {$xrd + 2.25 - 0.34}] $db
via 2 3 [expr {$xd1 + 0.44}] [expr {$ym - 0.585}]
track [expr {$ym - 0.585}] [expr {$xd1 + 0.44}] $xv3
foreach y [list $db [expr {$ym - 0.585}]] { via 3 4 $xv3 $y }
vw m4 $xv3 1.0 [expr {$ym - 0.585}]
via 4 5 $xv3 1.0

set xl 70.0
set yl 16.5
put rl $xl $yl
set lt [head 20 $yl 1]
set lb [head 20 $yl -1]
foreach i {0 1} net {dsp dsn} { stub [strip 2 $i $xl] $lt [ch $net] }
via 2 3 [strip 2 0 $xl] [dict get $ysouth dp]
vw m2 [strip 2 1 $xl] $lb [dict get $ysouth dn] 0.3
via 2 3 [strip 2 1 $xl] [dict get $ysouth dn]
set xv4 66.2
via 1 3 [expr {$xl - 1.76 + 0.34}] 15.0
track 15.0 $xv4 [expr {$xl - 1.76 + 0.34}]
via 3 4 $xv4 15.0
vw m4 $xv4 1.0 15.0
via 4 5 $xv4 1.0

# channel tracks to their trunks and drops; dp and dn drop to the south channel
set xdrop {dp 64.5 dn 65.3}
track [ch vref] $xdr [xt vref]
via 3 4 [xt vref] [ch vref]
track [ch dp] [dict get $xdrop dp] [finger cm $xa1 1]
track [ch dn] [dict get $xdrop dn] [finger cm $xa2 -1]
track [ch dsp] [strip 2 0 $xl] [xt dsp]
track [ch dsn] [strip 2 1 $xl] [xt dsn]
foreach net {dsp dsn} { via 3 4 [xt $net] [ch $net] }
foreach net {dp dn} {
    set x [dict get $xdrop $net]
    set y [dict get $ysouth $net]
    track $y [rs 0] [strip 2 [expr {$net eq "dn"}] $xl]
    foreach yy [list $y [ch $net]] { via 3 4 $x $yy }
    vw m4 $x $y [ch $net]
}
foreach net {vbn vbp} {
    set y [dict get $ysouth $net]
    track $y 0.2 [xt $net]
    via 3 4 [xt $net] $y
}

# metal4 trunks, their ends from the wiring above
vw m4 [xt vdd] $ycc [expr {$H - 1.0}] 1.0
via 4 5 [xt vdd] [expr {$H - 1.0}]
vw m4 [xt vdde] [expr {$yc + 1.0}] [expr {$H - 1.0}] 1.0
via 4 5 [xt vdde] [expr {$H - 1.0}]
vw m4 [xt vg] [expr {$ycm + $sc - 0.8}] $yvg
foreach net {fp fn} y [list $yfp $yfn] { vw m4 [xt $net] [expr {$yb - [d pa hh] + 0.46 - 1.0}] $y }
vw m4 [xt dsn] [ch dsn] [expr {$y1 - $s2}]
vw m4 [xt dsp] [ch dsp] [expr {$y1 - $s}]
vw m4 [xt vbn] [dict get $ysouth vbn] $yvb
vw m4 [xt ca] [expr {$ycm + $sc}] $yg
vw m4 [xt vref] [ch vref] [expr {$yc - 1.0}]
vw m4 [xt vbp] [dict get $ysouth vbp] [expr {$yc - 3.2}]
via 3 4 [xt fp] $yfp
via 3 4 [xt fn] $yfn

# the range pin reaches no device inside the block
vw m4 60.0 0.2 2.5

foreach v $vias {
    lassign $v a b x y
    for {set k $a} {$k <= $b} {incr k} { rect m$k [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    for {set k $a} {$k < $b} {incr k} { rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
}

# ports at the edges, probed nets on their wires
tag vss m5 [expr {$W / 2}] 1.0
tag vdd m5 [expr {$W / 2}] [expr {$H - 1.0}]
tag sgp m4 [rs 38] [expr {$H - 0.3}]
tag sgn m4 [rs 1] [expr {$H - 0.3}]
tag senp m4 [rf 0] [expr {$H - 0.3}]
tag senn m4 [rf 5] [expr {$H - 0.3}]
tag fp m3 [expr {$W - 0.3}] $yfp
tag fn m3 [expr {$W - 0.3}] $yfn
tag vbn m3 0.3 [dict get $ysouth vbn]
tag vbp m3 0.3 [dict get $ysouth vbp]
tag range m4 60.0 0.3
tag dp m3 40.0 [dict get $ysouth dp]
tag dn m3 40.0 [dict get $ysouth dn]
tag vg m4 [xt vg] 50.0
tag ca m4 [xt ca] 40.0
tag vref m4 [xt vref] 40.0
tag dsp m4 [xt dsp] 50.0
tag dsn m4 [xt dsn] 50.0
tag tail m4 $xq $yt
tag ct m3 [expr {$xb1 + 1.4}] [expr {$ycm - 1.3}]

select top cell
puts "dc_cancel: [select bbox]"
gds write dc_cancel
quit -noprompt
