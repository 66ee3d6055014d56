# cml_buffer (design/cml_buffer.sp): the pair a cross-quad, row a p | n and row b n | p with a
# dummy finger at each row end, row b upside down so that both rows' gates and drains face the
# channel between them; the loads mirrored about the channel, turned so that their output
# heads face the pair and their vdd heads a trunk on the east; the tail under both in three
# equal rows. above the tail the block is its own mirror image about the channel (y = 0) with
# p and n swapped, but where the outputs cross at x = 0 (outn on metal 4, outp on metal 5).
# sizes as in design/cml_buffer.sp, a device's whole w and its ng fingers: a pair device is two
# groups of ng / 2, the tail rows of ng / rows, each load one bar
set size {
    pair {w 120 l 0.13 ng 24}
    tail {w 768 l 0.5  ng 96 rows 3}
    load {w 6   l 4.63}
}
# current at ff_cold: all of the tail's 5.5 mA in one leg under a long run of equal bits. the
# kit's limits (process specification, maximum current densities): metal2 to metal5 2 mA/um,
# 0.4 mA a via, 0.3 mA a contact, rppd 1.2 mA/um. metal is sized for 1.45 times its current:
# 5.5 mA on 4 um (supply straps, vdd trunk, each output's metal 3 and metal 4 side by side),
# 2.75 mA (one group, or one row) on 2 um; a load's 17 head contacts hold 5.1 mA against the
# 3.3 mA that one load takes with the specified 100 ohm across the outputs
set strap 4.0
set leg 2.0

file delete -force cml_buffer.mag
load cml_buffer

proc g {v} { expr {round($v * 200.0) / 200.0} }
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}
# wires by centre line and width
proc hw {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vw {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
# via areas from metal lo up to metal hi over a rectangle, which Magic cuts into arrays
proc vias {lo hi x1 y1 x2 y2} {
    for {set n $lo} {$n < $hi} {incr n} { rect via$n $x1 $y1 $x2 $y2 }
}
# a via stack at one point, with pads that meet the metals' least area
proc stack {lo hi x y} {
    for {set n $lo} {$n <= $hi} {incr n} { rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    vias $lo $hi [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc tag {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
}
proc sz {dev key} { dict get $::size $dev $key }
# finger width of a device, on the grid
proc wf {dev} { g [expr {double([sz $dev w]) / [sz $dev ng]}] }

# device cells, named after the block (GDS cell names are global in the macro)
proc device {cell kind pars} {
    cellname create $cell
    load $cell
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $pars]
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    load cml_buffer
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}
# an instance, turned first, with its bounding box's lower left at (x, y)
proc put {cell name x y {turn ""}} {
    box values 0 0 0 0
    getcell $cell child 0 0
    identify $name
    foreach t $turn { $t }
    select cell $name
    move to [g $x] [g $y]
    select clear
}
proc shift {name dx dy} {
    select cell $name
    if {abs($dx) > 0} { move e [g $dx] }
    if {abs($dy) > 0} { move n [g $dy] }
    select clear
}
proc bbox {name} { select cell $name; set b [box values]; select clear; return $b }
proc at {label} { findlabel $label; lrange [box values] 0 1 }

set nfp [expr {[sz pair ng] / 2}]
set nft [expr {[sz tail ng] / [sz tail rows]}]
lassign [device cml_buffer_pair sg13_lv_nmos [list w [wf pair] l [sz pair l] nf $nfp \
    guard 0 topc 1 botc 0 conn_gates 1 viasrc +45 viadrn -45]] wp hp
lassign [device cml_buffer_dummy sg13_lv_nmos [list w [wf pair] l [sz pair l] nf 1 \
    guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]] wd -
lassign [device cml_buffer_tail sg13_lv_nmos [list w [wf tail] l [sz tail l] nf $nft \
    guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 80]] wt ht
lassign [device cml_buffer_load rppd [dict merge [dict get $size load] {nx 1 bar 0 guard 1}]] wl hl

# pair: diffusion centres at y = -+3.6. in a 5 um finger the drain strips run 0.13 to 2.22
# from the centre towards the gate row, the source strips as far the other way; the straps
# take 0.2 to 2.15 of that
set yc 3.6
set ds 0.2
set de 2.15
set gap 0.6
foreach row {a b} s {-1 1} turn {{} upsidedown} halves {{p n} {n p}} {
    put cml_buffer_pair ${row}[lindex $halves 0] [expr {-$gap - $wp}] 0 $turn
    put cml_buffer_pair ${row}[lindex $halves 1] $gap 0 $turn
    put cml_buffer_dummy ${row}dl [expr {-$gap - $wp - 0.3 - $wd}] 0 $turn
    put cml_buffer_dummy ${row}dr [expr {$gap + $wp + 0.3}] 0 $turn
    foreach name [list ${row}p ${row}n] { lassign [at $name/D0] - y; shift $name 0 [expr {$s * $yc - $y}] }
    foreach name [list ${row}dl ${row}dr] { lassign [at $name/D] - y; shift $name 0 [expr {$s * $yc - $y}] }
}
lassign [at ap/D0] x0
lassign [at ap/S1] x1
set pp [expr {$x1 - $x0}]
# columns of the left (l) and right (r) groups: drains even, sources odd
foreach side {l r} name {ap an} {
    lassign [at $name/D0] x0
    set col($side,d) {}
    set col($side,s) {}
    for {set j 0} {$j <= $nfp} {incr j} { lappend col($side,[expr {$j % 2 ? "s" : "d"}]) [expr {$x0 + $j * $pp}] }
    set mid($side) [expr {$x0 + $nfp * $pp / 2.0}]
}
set xl0 [expr {[lindex $col(l,d) 0] - 0.3}]
set xr1 [expr {[lindex $col(r,d) end] + 0.3}]
set yd1 [expr {$yc - $de}]
set yd2 [expr {$yc - $ds}]
set ys1 [expr {$yc + $ds}]
set ys2 [expr {$yc + $de}]

# drain straps (metal 3) over each group, source straps over the whole row
foreach s {-1 1} {
    rect m3 $xl0 [expr {$s * $yd1}] -0.3 [expr {$s * $yd2}]
    rect m3 0.3 [expr {$s * $yd1}] $xr1 [expr {$s * $yd2}]
    rect m3 $xl0 [expr {$s * $ys1}] $xr1 [expr {$s * $ys2}]
    foreach side {l r} {
        foreach x $col($side,d) { rect via2 [expr {$x - 0.1}] [expr {$s * $yd1}] [expr {$x + 0.1}] [expr {$s * $yd2}] }
        foreach x $col($side,s) { rect via2 [expr {$x - 0.1}] [expr {$s * $ys1}] [expr {$x + 0.1}] [expr {$s * $ys2}] }
    }
}

# inputs on two metal 3 lines in the channel, inp at y = -0.42 and inn at 0.42: each row's
# left group climbs to the nearer line, its right group past it to the farther (metal 2),
# the two far climbs side by side
set yin 0.42
set xin [expr {$mid(r) + 1.5 * $pp + 0.3}]
lassign [at ap/G] - yga
lassign [at bn/G] - ygb
# climbs land on a gate contact, which their metal 2 covers
foreach y0 [list $yga $ygb] s {-1 1} {
    set x [expr {$mid(l) - $pp / 2.0}]
    vw m2 $x $y0 [expr {$s * ($yin - 0.1)}] 0.3
    rect via2 [expr {$x - 0.15}] [expr {$s * ($yin + 0.1)}] [expr {$x + 0.15}] [expr {$s * ($yin - 0.1)}]
    set x [expr {$mid(r) + $s * 1.5 * $pp}]
    vw m2 $x $y0 [expr {-$s * ($yin + 0.1)}] 0.3
    rect via2 [expr {$x - 0.15}] [expr {-$s * ($yin + 0.1)}] [expr {$x + 0.15}] [expr {-$s * ($yin - 0.1)}]
}

# outputs cross at x = 0: outn from row a's left group up to row b's right one on metal 4,
# outp from row b's left group down to row a's right one on metal 5, each one group's current
set e 1.5
set h [expr {$leg / 2.0}]
rect m4 [expr {-$e - $h}] [expr {-$yd2}] [expr {-$e + $h}] $h
rect m4 [expr {-$e - $h}] -$h [expr {$e + $h}] $h
rect m4 [expr {$e - $h}] -$h [expr {$e + $h}] $yd2
vias 3 4 [expr {-$e - $h}] [expr {-$yd2}] [expr {-$e + $h}] [expr {-$yd1}]
rect m5 [expr {-$e - $h}] -$h [expr {-$e + $h}] $yd2
rect m5 [expr {-$e - $h}] -$h [expr {$e + $h}] $h
rect m5 [expr {$e - $h}] [expr {-$yd2}] [expr {$e + $h}] $h
vias 3 5 [expr {-$e - $h}] $yd1 [expr {-$e + $h}] $yd2
vias 4 5 [expr {$e - $h}] [expr {-$yd2}] [expr {$e + $h}] [expr {-$yd1}]

# the quad's guard ring; the dummies tied to it by a metal 1 sheet
lassign [bbox adl] rx1 ry1
lassign [bbox bdr] - - rx2 ry2
set rq [list [expr {$rx1 - 0.8}] [expr {$ry1 - 0.8}] [expr {$rx2 + 0.8}] [expr {$ry2 + 0.8}]]
foreach name {adl adr bdl bdr} side {-1 1 -1 1} {
    lassign [bbox $name] x1 y1 x2 y2
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.05}] [expr {$x2 - 0.02}] [expr {$y2 - 0.05}]
    hw m1 [expr {($y1 + $y2) / 2.0}] [expr {$side < 0 ? $x1 + 0.1 : $x2 - 0.1}] [lindex $rq [expr {$side < 0 ? 0 : 2}]] 0.4
}
box values {*}$rq
sg13g2::subconn_guard_draw

# loads east of the quad, turned a quarter turn: the west head the output, the east head on
# vdd; outp's below the channel, outn's its mirror above
set yr 4.62
set xl [expr {[lindex $rq 2] + 0.15 + 0.5}]
put cml_buffer_load rp $xl [expr {-$yr - $wl / 2.0}] clockwise
put cml_buffer_load rn $xl [expr {$yr - $wl / 2.0}] clockwise
lassign [bbox rp] lx1 - lx2
set xlc [expr {($lx1 + $lx2) / 2.0}]
# the heads' metal 2 lies 0.04 nearer the body than their labels
lassign [at rp/R1] xa
lassign [at rp/R2] xb
set xa [expr {$xa + ($xa < $xlc ? 0.04 : -0.04)}]
set xb [expr {$xb + ($xb < $xlc ? 0.04 : -0.04)}]
set xho [expr {min($xa, $xb)}]
set xhv [expr {max($xa, $xb)}]
set hh [expr {[sz load w] / 2.0 - 0.12}]
# output heads: metal 3 and 4 along the whole head and 2 um west of it, up to the port line;
# the right group's strap doubled on metal 4 on to the head
set xo1 [expr {$xho - 1.7}]
set xo2 [expr {$xho + 0.3}]
set yp1 0.15
set yp2 0.95
foreach s {-1 1} {
    set ya [expr {$s * ($yr - $hh)}]
    set yb [expr {$s * ($yr + $hh)}]
    rect via2 [expr {$xho - 0.1}] $ya [expr {$xho + 0.1}] $yb
    foreach m {m3 m4} { rect $m $xo1 [expr {$s * $yp1}] $xo2 [expr {$s * ($yr + $hh + 0.05)}] }
    vias 3 4 $xo1 [expr {$s * $yp1}] [expr {$xho - 0.3}] $yb
    foreach m {m3 m4} { rect $m 0.3 [expr {$s * $yd1}] $xo2 [expr {$s * $yd2}] }
    vias 3 4 [expr {$e + $h + 0.3}] [expr {$s * $yd1}] [expr {$xo1 - 0.3}] [expr {$s * $yd2}]
    # vdd heads: straight up to the trunk
    rect via2 [expr {$xhv - 0.1}] $ya [expr {$xhv + 0.1}] $yb
    vias 3 5 [expr {$xhv - 0.1}] $ya [expr {$xhv + 0.1}] $yb
    foreach m {m3 m4} { rect $m [expr {$xhv - 0.2}] [expr {$s * ($yr - $hh - 0.05)}] [expr {$xhv + 0.2}] [expr {$s * ($yr + $hh + 0.05)}] }
}

# tail: equal rows under the quad and the loads, gate rows on top. drains on a metal 3 strap
# over the row's via strips (80 % of the finger, centred), sources by metal 1 down to a bus
# under the row, which takes any finger width
select top cell
lassign [box values] bx1 by1 bx2 by2
select clear
set xt [expr {($bx1 + $xhv + 2.0) / 2.0}]
set wft [wf tail]
set rows {}
set y [expr {$by1 - 0.3 - 0.15 - 0.8}]
for {set i [sz tail rows]} {$i > 0} {incr i -1} {
    lappend rows t$i
    put cml_buffer_tail t$i [expr {$xt - $wt / 2.0}] [expr {$y - $ht}]
    set y [expr {$y - $ht - 1.2}]
}
set rows [lreverse $rows]
lassign [at t1/D0] x0
lassign [at t1/S1] x1
set pt [expr {$x1 - $x0}]
set tcol(d) {}
set tcol(s) {}
for {set j 0} {$j <= $nft} {incr j} { lappend tcol([expr {$j % 2 ? "s" : "d"}]) [expr {$x0 + $j * $pt}] }
set tx1 [expr {$x0 - 0.3}]
set tx2 [expr {$x0 + $nft * $pt + 0.3}]
set st [expr {0.4 * ($wft - 0.15) - 0.05}]
foreach name $rows {
    lassign [at $name/D0] - dc
    set tc($name) $dc
    set db [expr {$dc - $wft / 2.0}]
    set bus($name) [list [expr {$db - 0.97}] [expr {$db - 0.17}]]
    rect m3 $tx1 [expr {$dc - $st}] $tx2 [expr {$dc + $st}]
    foreach x $tcol(d) { rect via2 [expr {$x - 0.1}] [expr {$dc - $st}] [expr {$x + 0.1}] [expr {$dc + $st}] }
    lassign $bus($name) y1 y2
    rect m1 $tx1 $y1 $tx2 $y2
    foreach x $tcol(s) { rect m1 [expr {$x - 0.1}] [expr {$db - 0.5}] [expr {$x + 0.1}] [expr {$db + 0.2}] }
}
lassign [bbox [lindex $rows end]] - - - ry2
lassign [bbox t1] rx1 ry1 rx2
set rt [list [expr {$rx1 - 0.8}] [expr {$ry1 - 0.8}] [expr {$rx2 + 0.8}] [expr {$ry2 + 0.8}]]
box values {*}$rt
sg13g2::subconn_guard_draw

# the block's edges: vbn's lane west of the tail's ring, vss strap under it, vdd strap over
# the top of the quad and the loads
set xvbn [expr {[lindex $rt 0] - 0.15 - 0.6}]
set xmin [expr {$xvbn - 0.5}]
set xmax [expr {max([lindex $rt 2] + 0.15, $xhv + 2.0, $lx2) + 0.3}]
set yvss [expr {[lindex $rt 1] + 0.3}]
set ymin [expr {$yvss - $strap}]
set ymax [expr {$yr + $wl / 2.0 + 1.6}]
set yvdd [expr {$ymax - $strap}]
rect m5 $xmin $ymin $xmax $yvss
rect m5 $xmin $yvdd $xmax $ymax

# tail node: two metal 5 bars from the lowest row's drains up to row b's sources, over the
# middle of the pair's groups, each 2 um (half the tail)
set t1 [lindex $rows 0]
foreach xb [list $mid(l) $mid(r)] {
    rect m5 [expr {$xb - $h}] [expr {$tc($t1) - $st}] [expr {$xb + $h}] $ys2
    foreach name $rows { vias 3 5 [expr {$xb - $h}] [expr {$tc($name) - $st}] [expr {$xb + $h}] [expr {$tc($name) + $st}] }
    foreach s {-1 1} { vias 3 5 [expr {$xb - $h}] [expr {$s * $ys1}] [expr {$xb + $h}] [expr {$s * $ys2}] }
}
# vss: metal 4 bars from the strap up to the top row's bus, clear of the tail bars' pads and
# at most 7.7 um apart, so that no bus carries more than 0.5 mA; down into each row's bus
set xbars {}
set last -1e9
for {set x [expr {$tx1 + 1.5}]} {$x < $tx2 - 1.4} {set x [expr {$x + 0.05}]} {
    if {abs($x - $mid(l)) >= 2.6 && abs($x - $mid(r)) >= 2.6 && $x - $last >= 3.5} {
        lappend xbars $x
        set last $x
    }
}
foreach xb $xbars {
    rect m4 [expr {$xb - $h}] $ymin [expr {$xb + $h}] [lindex $bus([lindex $rows end]) 1]
    vias 4 5 [expr {$xb - $h}] [expr {$ymin + 0.1}] [expr {$xb + $h}] [expr {$yvss - 0.1}]
    foreach name $rows {
        lassign $bus($name) y1 y2
        vias 1 4 [expr {$xb - $h}] $y1 [expr {$xb + $h}] $y2
    }
}

# rings to vss: the tail's along its lowest side, over the strap; the quad's and the loads'
# by metal 1 to the tail's
set yb [lindex $rt 1]
foreach n {1 2 3 4} { hw m$n $yb [expr {[lindex $rt 0] + 0.3}] [expr {[lindex $rt 2] - 0.3}] 0.4 }
vias 1 5 [expr {[lindex $rt 0] + 0.4}] [expr {$yb - 0.1}] [expr {[lindex $rt 2] - 0.4}] [expr {$yb + 0.1}]
set yrt [lindex $rt 3]
vw m1 [expr {[lindex $rq 0] + 0.6}] $yrt [lindex $rq 1] 0.4
vw m1 $xlc $yrt [expr {-$yr - $wl / 2.0 + 0.5}] 0.4
vw m1 $xlc [expr {-$yr + $wl / 2.0 - 0.5}] [expr {$yr - $wl / 2.0 + 0.5}] 0.4

# bias: each row's gate row out west to vbn's lane, which runs down to the south edge
foreach name $rows {
    lassign [at $name/G] - yg
    rect via2 [expr {$tx1 + 0.4}] [expr {$yg - 0.1}] [expr {$tx1 + 1.6}] [expr {$yg + 0.1}]
    hw m3 $yg $xvbn [expr {$tx1 + 1.6}] 0.4
}
lassign [at [lindex $rows end]/G] - yg
vw m3 $xvbn $ymin [expr {$yg + 0.2}] 0.4

# ports: inputs west on the channel's lines, outputs east between the loads (metal 3 and 4)
hw m3 -$yin $xmin $xin 0.2
hw m3 $yin $xmin $xin 0.2
foreach s {-1 1} {
    foreach m {m3 m4} { rect $m $xo1 [expr {$s * $yp1}] $xmax [expr {$s * $yp2}] }
    vias 3 4 $xo2 [expr {$s * ($yp1 + 0.05)}] [expr {$xmax - 0.6}] [expr {$s * ($yp2 - 0.05)}]
}
# vdd trunk over the loads' vdd heads
rect m5 [expr {$xhv - 2.0}] [expr {-$yr - $hh - 0.05}] [expr {$xhv + 2.0}] $ymax

tag inp m3 [expr {$xmin + 0.1}] -$yin
tag inn m3 [expr {$xmin + 0.1}] $yin
tag outp m3 [expr {$xmax - 0.1}] [expr {-($yp1 + $yp2) / 2.0}]
tag outn m3 [expr {$xmax - 0.1}] [expr {($yp1 + $yp2) / 2.0}]
tag vbn m3 $xvbn [expr {$ymin + 0.1}]
tag vdd m5 [expr {($xmin + $xmax) / 2.0}] [expr {$ymax - $strap / 2.0}]
tag vss m5 [expr {($xmin + $xmax) / 2.0}] [expr {$ymin + $strap / 2.0}]
tag tail m3 0 [expr {($ys1 + $ys2) / 2.0}]

select top cell
puts "cml_buffer: [box values]"
gds write cml_buffer
quit -noprompt
