# daulux: the macro, assembled from the leaves' GDS in build/gds (made by make) and joined by
# straight wires and vias of its own. Floorplan, x west to east and y south to north, um:
# - chain on one axis y = A, p halves south of it: acg (its inputs west), tia_core, cml_buffer
#   (turned upside down, its tail north); IN and IDUM enter on the west edge, OUTP and OUTN leave
#   on the east edge
# - south row: dc_cancel (its ports north) west, bias (its rail north, under the acg's east
#   end) east; agc north of the chain, upside down so that its ports face the chain
# - VSS: a strap along the south edge; the input sinks' ground on a topmetal2 spine down the
#   west edge, the core's and the buffer's on spines of their own, all meeting the strap at the
#   pin; VDD from the east edge to the buffer, the core and the south row
# Every cell a leaf's GDS brings gets its block's name as a prefix, since GDS cell names are
# global. Wires: horizontal metal3, vertical metal4, but where a leaf's stubs set the layer.
set A 190.0
set W 336.0
set H 410.0
set leaves {dc_cancel bias acg tia_core cml_buffer}
if {[file exists ../../../layout/agc.tcl]} { lappend leaves agc }

proc g {v} { expr {round($v * 200.0) / 200.0} }
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}
proc hw {layer y x1 x2 {w 0.4}} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vw {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
# a via stack from metal a up to metal b at a point, 0.4 pads on every level
proc via {a b x y} {
    for {set k $a} {$k <= $b} {incr k} { rect m$k [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    for {set k $a} {$k < $b} {incr k} { rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
}
# via arrays over a rectangle, metal a up to b (Magic cuts the areas into arrays)
proc vias {a b x1 y1 x2 y2} {
    for {set k $a} {$k <= $b} {incr k} { rect m$k $x1 $y1 $x2 $y2 }
    for {set k $a} {$k < $b} {incr k} { rect via$k $x1 $y1 $x2 $y2 }
}
# metal5 up to topmetal2 over a rectangle: topvia1 on the metal5, topmetal1 0.32 round it,
# topvia2 inside that
proc topstack {x1 y1 x2 y2} {
    rect m5 $x1 $y1 $x2 $y2
    rect via5 $x1 $y1 $x2 $y2
    rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    rect via6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    rect m7 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
}
# twins' trims, um, from the review of the extraction (make review-macro): OUTN's and vdn's
# lines lengthened past their ports, IN's tap widened under a ground band; for sgp, sgn, fp and fn a dummy riser past the port, on the
# p net where the trim is negative
set trim {OUTN 15.0 vdn -10.0 sgn 70.0 fn 45.0 IN 3.25}
proc stub {net} {
    set t [dict get $::trim [expr {$net in {sgp sgn} ? "sgn" : "fn"}]]
    expr {($net in {sgn fn}) == ($t > 0) ? abs($t) + 0.15 : 0.15}
}
proc pin {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
}

# the leaves, each read into cells named after its block
file delete -force daulux.mag
foreach leaf $leaves {
    set before [cellname list allcells]
    gds read ../../gds/$leaf.gds
    foreach c [cellname list allcells] {
        if {$c in $before || $c eq $leaf || [string match ${leaf}_* $c]} continue
        cellname rename $c ${leaf}_$c
    }
}
foreach leaf $leaves {
    load $leaf
    select top cell
    set own($leaf) [box values]
}
load daulux

# placement: orientations, then each leaf's bounding box's lower left at (x, y). a point
# (x, y) of a leaf's own drawing lands at [at LEAF x y]
set place {
    dc_cancel  {{}                     12.0   6.0}
    bias       {{}                    144.0  61.0}
    acg        {{clockwise upsidedown} 30.0 155.9}
    tia_core   {{clockwise upsidedown} 204.2 161.22}
    cml_buffer {{upsidedown}          278.5 179.76}
    agc        {{upsidedown}            0.0 244.0}
}
foreach leaf $leaves {
    lassign [dict get $place $leaf] turn x y
    box values 0 0 0 0
    getcell $leaf
    identify x$leaf
    foreach t $turn { $t }
    select cell x$leaf
    move to [g $x] [g $y]
    select clear
}
proc at {leaf x y} {
    lassign [dict get $::place $leaf] turn x0 y0
    lassign $::own($leaf) a b c d
    switch -- $turn {
        {} { list [expr {$x0 + $x - $a}] [expr {$y0 + $y - $b}] }
        upsidedown { list [expr {$x0 + $x - $a}] [expr {$y0 + $d - $y}] }
        {clockwise upsidedown} { list [expr {$x0 + $y - $b}] [expr {$y0 + $x - $a}] }
    }
}
# the placement checked against one label of each leaf
foreach {leaf lab x y} {acg inp -3.2 0.1 tia_core vdd 0.0 57.14 cml_buffer inp -11.77 -0.42 dc_cancel sgp 49.63 138.7 bias vda 49.5 81.4} {
    findlabel x$leaf/$lab
    lassign [box values] bx by bx2 by2
    set bx [expr {($bx + $bx2) / 2.0}]
    set by [expr {($by + $by2) / 2.0}]
    lassign [at $leaf $x $y] ex ey
    if {abs($bx - $ex) > 0.02 || abs($by - $ey) > 0.02} { error "$leaf/$lab at $bx $by, not $ex $ey" }
}

# --- supplies ---------------------------------------------------------------------------
# VSS in two parts that meet only at the acg's vss trunks, where the input sinks are (a star):
# - inner: dc_cancel's strap under metal5 and topmetal2 along the south edge west of x 133, and
#   a topmetal2 spine up the west edge to the acg's trunks; only dc_cancel's own current runs in
#   it, so that the masters' ground follows the sinks'
# - outer: from the acg's trunks a topmetal2 link along the channel north to the east spine,
#   which takes the buffer's and agc's grounds down to the south strap east of x 136, with bias's
#   and the core's; the pin is on that strap
set xi2 133.0
set xo1 136.0
set xvss 140.0
rect m5 2.0 0 $xi2 8.0
rect m7 2.0 0 $xi2 8.0
foreach x {16.0 40.0 64.0 88.0 112.0} { topstack $x 0.6 [expr {$x + 16.0}] 7.4 }
rect m5 $xo1 0 $W 8.0
rect m7 $xo1 0 308.0 6.0
set xs1 2.0
set xs2 14.0
lassign [at acg -12.9 -0.3] - ysa
lassign [at acg 12.9 -0.3] - ysb
lassign [at acg 0 -0.3] xw
set yl1 226.0
set yl2 232.0
# the trunks' ends: metal4 and metal5 bands west to the spine, topmetal2 over them
set ysa1 [expr {$ysa - 2.6}]
set ysa2 [expr {$ysa + 2.6}]
rect m4 $xs1 $ysa1 $xw $ysa2
vias 4 5 [expr {$xs1 + 0.5}] [expr {$ysa1 + 0.2}] [expr {$xw - 0.5}] [expr {$ysa2 - 0.2}]
set ysb1 [expr {$ysb - 3.4}]
set ysb2 [expr {$ysb + 3.4}]
rect m4 [expr {$xw - 2.0}] [expr {$ysb - 0.5}] $xw [expr {$ysb + 0.5}]
vias 4 5 [expr {$xw - 2.0}] [expr {$ysb - 0.5}] [expr {$xw - 0.6}] [expr {$ysb + 0.5}]
rect m5 $xs1 $ysb1 [expr {$xw - 0.6}] $ysb2
foreach y1 [list $ysa1 $ysb1] y2 [list $ysa2 $ysb2] {
    rect m7 $xs1 $y1 [expr {$xw - 0.6}] $y2
    topstack [expr {$xs1 + 0.5}] [expr {$y1 + 0.3}] [expr {$xs2 - 0.5}] [expr {$y2 - 0.3}]
    topstack [expr {$xw - 5.0}] [expr {$y1 + 0.3}] [expr {$xw - 1.4}] [expr {$y2 - 0.3}]
}
rect m7 $xs1 0 $xs2 $yl2
rect m7 $xs1 $yl1 308.0 $yl2
# bias's strap down to the south strap
foreach x {150.0 184.0 234.0 290.0} { rect m5 $x 4.0 [expr {$x + 4.0}] 61.5 }
# the core's ground: its west bar down to a topmetal2 spine over the bias
set xc1 204.2
set xc2 212.2
rect m5 $xc1 153.5 [expr {$xc1 + 0.8}] 161.5
rect m5 $xc1 153.5 $xc2 157.5
topstack [expr {$xc1 + 0.4}] 153.9 [expr {$xc2 - 0.4}] 157.1
rect m7 $xc1 0 $xc2 157.5
topstack [expr {$xc1 + 0.4}] 1.0 [expr {$xc2 - 0.4}] 4.6
# the buffer's ground: its strap (north, the buffer turned) on a spine down the east side
lassign [at cml_buffer 0 -42.44] - ybv
set xb1 300.0
set xb2 308.0
rect m7 $xb1 0 $xb2 $ybv
topstack [expr {$xb1 + 0.4}] [expr {$ybv - 3.6}] [expr {$xb2 - 0.4}] [expr {$ybv - 0.4}]
topstack [expr {$xb1 + 0.4}] 1.0 [expr {$xb2 - 0.4}] 4.6
foreach x {144.0 160.0 244.0 262.0} { topstack $x 1.0 [expr {$x + 12.0}] 4.6 }

# VDD: from the east edge to the buffer's strap (south, the buffer turned) and, under the
# buffer, to the core's east bar, so that the core's current stays out of the buffer's strap;
# the south row's straps joined and taken up the east side
lassign [at cml_buffer 0 10.24] - yvd1
set yvd2 [expr {$yvd1 + 4.0}]
lassign [at tia_core 0 56.74] xcv
lassign [at cml_buffer 19.89 0] xbe0
rect m5 $xbe0 [expr {$yvd1 - 9.8}] $W [expr {$yvd2 + 2.5}]
rect m5 $xcv [expr {$yvd1 - 9.8}] $xbe0 [expr {$yvd1 - 1.8}]
# topmetal2 over the strap from the buffer's edge to the pin
rect m7 [expr {$xb2 + 2.0}] [expr {$yvd1 - 9.8}] $W [expr {$yvd2 + 2.5}]
topstack [expr {$xb2 + 2.6}] [expr {$yvd1 - 9.2}] [expr {$W - 0.6}] [expr {$yvd2 + 1.9}]
rect m5 132.0 140.6 144.5 144.6
rect m5 296.0 138.6 323.0 142.6
rect m5 320.0 138.6 323.0 $yvd2

# --- the acg's west end: inputs, sink gates, vbg --------------------------------------------
lassign [at acg -3.2 -0.3] - yin
lassign [at acg 3.2 -0.3] - ydm
hw m5 $yin 0 $xw
hw m5 $ydm 0 $xw
# sink gates: sgn straight down to dc_cancel's port, sgp down and east to its own
lassign [at acg -1.6 -0.3] - ysgp
lassign [at acg 1.6 -0.3] - ysgn
lassign [at dc_cancel 49.63 139.0] xdsgp ydtop
lassign [at dc_cancel 13.37 139.0] xdsgn
set ysg 150.5
hw m4 $ysgn $xdsgn $xw
via 3 4 $xdsgn $ysgn
vw m3 $xdsgn [expr {$ydtop + 0.6}] $ysgn 0.3
via 3 4 $xdsgn [expr {$ydtop + 0.6}]
vw m4 $xdsgn [expr {$ydtop - 0.2}] [expr {$ydtop + 0.8}] 0.3
set xsgp 28.5
hw m4 $ysgp $xsgp $xw
via 3 4 $xsgp $ysgp
vw m3 $xsgp $ysg $ysgp 0.3
via 3 4 $xsgp $ysg
hw m4 $ysg $xsgp $xdsgp
vw m4 $xdsgp [expr {$ydtop - 0.2}] $ysg 0.3
# vbg: down to channel south and east to bias's port
lassign [at acg 0 -0.3] - yvbg
lassign [at bias 18.0 81.6] xbvbg ybtop
set xvbg 27.0
set yvbgh 154.0
hw m5 $yvbg $xvbg $xw
via 3 5 $xvbg $yvbg
vw m3 $xvbg $yvbgh $yvbg 0.3
via 3 4 $xvbg $yvbgh
hw m4 $yvbgh $xvbg $xbvbg
vw m4 $xbvbg [expr {$ybtop - 0.2}] $yvbgh 0.3

# --- the acg's east end: the rail, vcas, X ------------------------------------------------
lassign [at acg 0 154.15] xe
lassign [at acg -8.0 154.15] - yvdp
lassign [at acg 8.0 154.15] - yvdn
# the rail vda: bias's plate (metal3 and metal4 to its north edge) on into a metal5 plate up
# the gap between the acg and the core, onto both of the acg's rail trunks
set xr1 [expr {$xe + 1.55}]
set xr2 [expr {$xr1 + 16.0}]
rect m4 $xr1 [expr {$ybtop - 0.5}] $xr2 [expr {$ybtop + 4.4}]
vias 4 5 [expr {$xr1 + 0.2}] [expr {$ybtop + 0.8}] [expr {$xr2 - 0.2}] [expr {$ybtop + 4.2}]
rect m5 $xr1 [expr {$ybtop + 0.8}] $xr2 [expr {$yvdn + 1.0}]
foreach y [list $yvdp $yvdn] {
    rect m4 $xe [expr {$y - 1.0}] [expr {$xr1 + 1.2}] [expr {$y + 1.0}]
    vias 4 5 [expr {$xr1 + 0.1}] [expr {$y - 0.9}] [expr {$xr1 + 1.1}] [expr {$y + 0.9}]
}
# vcas from bias's port to the acg's south trunk
lassign [at acg -11.2 154.15] - yvcas
lassign [at bias 32.3 81.6] xbvcas
set xvcas [expr {$xe + 0.55}]
set yvcash 145.2
vw m4 $xbvcas [expr {$ybtop - 0.2}] $yvcash 0.3
via 3 4 $xbvcas $yvcash
hw m3 $yvcash $xbvcas $xvcas 0.3
via 3 4 $xvcas $yvcash
vw m4 $xvcas $yvcash $yvcas
hw m4 $yvcas $xe $xvcas
# X: the acg's outputs (+-4.8) on metal4 under the rail plate, a metal3 jog to the core's
# inputs (+-1.02), mirrored about the axis
lassign [at tia_core 0 -6.95] xcw
set xj [expr {$xcw - 1.0}]
foreach s {-1 1} {
    set yo [expr {$A + $s * 4.8}]
    set yi [expr {$A + $s * 1.02}]
    hw m4 $yo $xe $xj
    via 3 4 $xj $yo
    vw m3 $xj $yo $yi 0.3
    via 3 4 $xj $yi
    hw m4 $yi $xj $xcw 0.2
}

# --- core to buffer: Y, the core's tail line, range ---------------------------------------
lassign [at tia_core 0 57.54] xce
lassign [at cml_buffer -11.87 0] xbw
set xy [expr {$xce + 3.5}]
foreach s {-1 1} {
    set yo [expr {$A + $s * 1.02}]
    set yi [expr {$A + $s * 0.42}]
    hw m4 $yo $xce $xy 0.2
    via 3 4 $xy $yo
    vw m3 $xy $yo [expr {$yi - $s * 0.1}] 0.3
    hw m3 $yi [expr {$xy - 0.15}] $xbw 0.2
}
# vbc: bias's port up the channel between core and buffer to the core's tail lane (-8.97)
lassign [at bias 149.4 81.6] xbvbc
lassign [at tia_core -8.97 57.54] - yvbn
set yvbch 176.0
set xvbc [expr {$xce + 1.3}]
vw m4 $xbvbc [expr {$ybtop - 0.2}] $yvbch 0.3
via 3 4 $xbvbc $yvbch
hw m3 $yvbch $xvbc $xbvbc 0.3
via 3 4 $xvbc $yvbch
vw m4 $xvbc $yvbch $yvbn 0.3
hw m4 $yvbn $xce $xvbc 0.3
# vbb: bias's port up beside the buffer's west edge to its tail lane at the north edge
lassign [at bias 145.5 81.6] xbvbb
lassign [at cml_buffer -11.37 -42.44] xbln ybln
set yvbbh 174.0
set xvbb [expr {$xbw - 1.0}]
vw m4 $xbvbb [expr {$ybtop - 0.2}] $yvbbh 0.3
via 3 4 $xbvbb $yvbbh
hw m3 $yvbbh $xvbb $xbvbb 0.3
via 3 4 $xvbb $yvbbh
vw m4 $xvbb $yvbbh [expr {$ybln + 1.6}] 0.3
via 3 4 $xvbb [expr {$ybln + 1.6}]
hw m3 [expr {$ybln + 1.6}] $xvbb $xbln 0.3
vw m3 $xbln [expr {$ybln - 0.2}] [expr {$ybln + 1.75}] 0.4

# --- outputs: east to the pins, and down and west along channel south to the DC loop's sense
lassign [at cml_buffer 19.89 -0.55] xbe youtp
lassign [at cml_buffer 19.89 0.55] - youtn
lassign [at dc_cancel 88.55 139.0] xsenp
lassign [at dc_cancel 93.45 139.0] xsenn
hw m3 $youtp $xbe $W 0.6
hw m3 $youtn $xbe $W 0.6
# equal lengths: OUTN's riser 6 um east of OUTP's, as far as its port lies east of OUTP's
# (4.9 um) and its line starts lower (1.1 um); OUTN's line runs on past its port by its trim
set xop [expr {$xbe + 0.75}]
set xon [expr {$xop + 6.0}]
set yon 149.6
set yop 150.8
foreach x [list $xop $xon] y [list $youtp $youtn] yh [list $yop $yon] xs [list $xsenp $xsenn] {
    via 3 4 $x $y
    vw m4 $x $yh $y
    via 3 4 $x $yh
    hw m3 $yh [expr {$xs - ($x == $xon ? [dict get $trim OUTN] : 0.0)}] $x
    via 3 4 $xs $yh
    vw m4 $xs [expr {$ydtop - 0.2}] $yh 0.3
}

# --- the south edge: RANGE to dc_cancel's port and the core, IBIAS --------------------------
lassign [at dc_cancel 60.0 0.3] xdr ydr
lassign [at tia_core -17.215 57.54] - yrange
set yrh 4.2
set xrv 138.0
set yru 146.6
set xru [expr {$xce + 2.3}]
vw m4 $xdr 0 [expr {$ydr + 0.4}] 0.3
hw m4 $yrh $xdr $xrv 0.3
vw m4 $xrv $yrh $yru 0.3
via 3 4 $xrv $yru
hw m3 $yru $xrv $xru 0.3
via 3 4 $xru $yru
vw m4 $xru $yru $yrange 0.3
hw m4 $yrange $xce $xru 0.3
lassign [at bias 133.23 0] xib yib
vw m4 $xib 0 [expr {$yib + 0.4}] 0.3
# bias's east lines vbd and vbp to dc_cancel's west edge, under the south strap
lassign [at bias 152.5 18.0] xbe2 ybvbd
lassign [at bias 152.5 28.125] - ybvbp
lassign [at dc_cancel 0 4.0] xdw ydvbn
lassign [at dc_cancel 0 3.0] - ydvbp
foreach yb [list $ybvbd $ybvbp] xv [list [expr {$xbe2 + 4.0}] [expr {$xbe2 + 5.5}]] yh {1.5 2.6} xw2 {8.0 9.4} yd [list $ydvbn $ydvbp] {
    hw m3 $yb $xbe2 $xv 0.3
    via 3 4 $xv $yb
    vw m4 $xv $yh $yb 0.3
    via 3 4 $xv $yh
    hw m3 $yh $xw2 $xv 0.3
    via 3 4 $xw2 $yh
    vw m4 $xw2 $yh $yd 0.3
    via 3 4 $xw2 $yd
    hw m3 $yd $xw2 $xdw 0.3
}

# --- agc, north of the chain, upside down: its ports on its south edge (metal4) face the chain,
# those on its east edge (metal3) the east channel
proc aport {lab} {
    findlabel xagc/$lab
    lassign [box values] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}
if {"agc" in $leaves} {
    set ya [lindex [aport in] 1]
    set yat [expr {$ya + 0.3}]
    # IN and IDUM: each tap crosses the other input's line once and runs as far, so that the
    # two see the same wiring
    foreach lab {in idum} y [list $yin $ydm] {
        lassign [aport $lab] x
        vw m4 $x [expr {$yin - 0.2}] $yat 0.3
        via 4 5 $x $y
    }
    # IN's trim: metal4 beside its tap under the north vss band, as much as IDUM's wiring
    # couples to the ground more
    lassign [aport in] xin
    if {[dict get $trim IN] > 0} {
        rect m4 [expr {$xin - 0.15 - [dict get $trim IN]}] [expr {$ysb1 + 0.3}] $xin [expr {$ysb2 - 0.3}]
    }
    # vx: the acg's extra sink gate (p side), west and up the west channel, east on metal5
    lassign [at acg -9.6 -0.3] - yvx
    set xvx 17.0
    set yvxh 238.0
    lassign [aport vx] xavx
    hw m5 $yvx $xvx $xw
    via 3 5 $xvx $yvx
    vw m3 $xvx $yvx $yvxh 0.3
    via 3 5 $xvx $yvxh
    hw m5 $yvxh $xvx $xavx
    via 4 5 $xavx $yvxh
    vw m4 $xavx $yvxh $yat 0.3
    # vbg: the west channel's line on up
    set yvbga 240.0
    lassign [aport vbg] xavbg
    vw m3 $xvbg $yvbg $yvbga 0.3
    via 3 5 $xvbg $yvbga
    hw m5 $yvbga $xvbg $xavbg
    via 4 5 $xavbg $yvbga
    vw m4 $xavbg $yvbga $yat 0.3
    # sink gates: on up the west channel, east along the channel north, up the east channel
    # to agc's east edge; sgn (west) takes the upper track
    # the east channel's risers, 2 um apart: fp fn sgp sgn vbn vbp
    set xe0 [expr {[lindex [aport fp] 0] - 0.1}]
    proc riser {k} { expr {$::xe0 + 1.6 + 2.0 * $k} }
    foreach net {sgp sgn} xv [list $xsgp $xdsgn] yh {241.0 242.0} xr [list [riser 2] [riser 3]] y0 [list $ysgp $ysgn] {
        lassign [aport $net] - yp
        vw m3 $xv $y0 $yh 0.3
        hw m3 $yh $xv $xr 0.3
        via 3 4 $xr $yh
        vw m4 $xr $yh [expr {$yp + [stub $net]}] 0.3
        via 3 4 $xr $yp
        hw m3 $yp $xe0 $xr 0.3
    }
    # vdump (p side) and vdn from the acg's east end up the gap beside the rail plate and west
    # along the channel north; vdn's line runs on past its riser as far as vdump's is longer
    lassign [at acg -9.6 154.15] - yvdump
    lassign [at acg 9.6 154.15] - yvdnn
    set lens {}
    foreach net {vdump vdn} y [list $yvdump $yvdnn] xv [list [expr {$xe + 0.55}] [expr {$xe + 1.15}]] yh {236.0 237.0} {
        lassign [aport $net] xa
        hw m5 $y $xe [expr {$xv + 0.2}]
        via 3 5 $xv $y
        vw m3 $xv $y $yh 0.3
        set run($net) [list $xa $xv $yh]
        lappend lens [expr {$yh - $y + $xv - $xa}]
    }
    set extra [expr {[lindex $lens 0] - [lindex $lens 1] + [dict get $trim vdn]}]
    foreach net {vdump vdn} {
        lassign $run($net) xa xv yh
        set xend [expr {$net eq "vdn" ? $xa - $extra : $xa}]
        hw m3 $yh $xend $xv 0.3
        via 3 4 $xa $yh
        vw m4 $xa $yh $yat 0.3
    }
    # vda to the replica cascodes: on up from the rail plate, west on a metal5 band
    lassign [aport vda] xavda
    set xd1 [expr {$xr1 + 4.0}]
    set xd2 [expr {$xd1 + 6.0}]
    rect m5 $xd1 [expr {$yvdn + 0.5}] $xd2 243.5
    rect m5 [expr {$xavda - 2.0}] 237.5 $xd2 243.5
    vias 4 5 [expr {$xavda - 0.3}] 241.6 [expr {$xavda + 0.3}] 243.3
    vw m4 $xavda 241.4 $yat 0.3
    # fp and fn: out of dc_cancel's east edge, down and east under bias, up the east channel
    lassign [at dc_cancel 120.0 74.5] xdf yfp
    lassign [at dc_cancel 120.0 73.5] - yfn
    foreach net {fp fn} y [list $yfp $yfn] xv {134.0 135.2} yh {40.0 38.6} xr [list [riser 0] [riser 1]] {
        lassign [aport $net] - yp
        hw m3 $y $xdf $xv 0.3
        via 3 4 $xv $y
        vw m4 $xv $yh $y 0.3
        via 3 4 $xv $yh
        hw m3 $yh $xv $xr 0.3
        via 3 4 $xr $yh
        vw m4 $xr $yh [expr {$yp + [stub $net]}] 0.3
        via 3 4 $xr $yp
        hw m3 $yp $xe0 $xr 0.3
    }
    # the DC loop's tail line and vbp on from bias's east edge to agc's
    foreach net {vbn vbp} yb [list $ybvbd $ybvbp] xv [list [expr {$xbe2 + 4.0}] [expr {$xbe2 + 5.5}]] xr [list [riser 4] [riser 5]] {
        lassign [aport $net] - yp
        hw m3 $yb $xv $xr 0.3
        via 3 4 $xr $yb
        vw m4 $xr $yb $yp 0.3
        via 3 4 $xr $yp
        hw m3 $yp $xe0 $xr 0.3
    }
    # VDD up the east side to agc's strap (south, agc turned); VSS from its strap (north) on
    # the buffer's spine
    lassign [aport vdd] - yavdd
    rect m5 320.0 $yvd2 323.0 [expr {$ya + 0.5}]
    lassign [aport vss] - yavss
    rect m5 $xb1 [expr {$H - 5.6}] $xb2 $H
    topstack [expr {$xb1 + 0.4}] [expr {$H - 4.4}] [expr {$xb2 - 0.4}] [expr {$H - 0.4}]
    rect m7 $xb1 $ybv $xb2 $H
}

# --- pins, labels on metal at the edges, in the schematic's order ---------------------------
pin IN m5 0.1 $yin
pin IDUM m5 0.1 $ydm
pin OUTP m3 [expr {$W - 0.1}] $youtp
pin OUTN m3 [expr {$W - 0.1}] $youtn
pin RANGE m4 $xdr 0.1
pin IBIAS m4 $xib 0.1
pin VDD m5 [expr {$W - 0.5}] [expr {($yvd1 + $yvd2) / 2.0}]
pin VSS m5 $xvss 0.5
set i 0
foreach name {IN IDUM OUTP OUTN RANGE IBIAS VDD VSS} {
    findlabel $name
    port make [incr i]
}
# the reserved outline of the macro
select top cell
puts "daulux: [box values]"
gds write daulux
# the abstract: each pin on its own metal, the rest of the cell an obstruction on every layer
lef write daulux -hide
quit -noprompt
