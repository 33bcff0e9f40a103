# ----------------------------------------------------------------------------
# ccia_core.tcl   transistor core of the CCIA
# ----------------------------------------------------------------------------
# Two strips, each of two rows of devices facing one routing channel. Every
# terminal leaves its device as a vertical stub and lands on one metal3 track
# per net. Stubs of a lower row are metal2, stubs of an upper row metal4, so
# the two rows never collide in the channel. Nets used in both strips climb
# from one channel to the other on metal2 spines at the right-hand side.

set layout_dir build/layout
file mkdir $layout_dir
load ccia_core -force
snap internal
drc off

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
proc grid {value} { expr {round($value * 200) / 200.0} }

# extents of the drawing, per band of 300 um
foreach band {0 1 2 3} { set extent($band) {1e9 1e9 -1e9 -1e9} }
proc extend {x1 y1 x2 y2} {
    set band [expr {int(round(($y1 + $y2) / 600.0))}]
    lassign $::extent($band) a b c d
    set ::extent($band) [list [expr {min($a, $x1, $x2)}] [expr {min($b, $y1, $y2)}] \
        [expr {max($c, $x1, $x2)}] [expr {max($d, $y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    extend $x1 $y1 $x2 $y2
    box values {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {expr {round($v * 200)}}]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via1 with its metal pads stretched along x (h) or y (v) for the end rule
proc via1 {x y dir} {
    lassign [expr {$dir eq "h" ? {0.17 0.13} : {0.13 0.17}}] a b
    rect metal1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect metal2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    square via1 $x $y 0.26
}

# stub record: net x y row
set stubs {}
proc exit_point {net x y row} {
    lappend ::stubs [list $net [grid $x] [grid $y] $row]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Rows L1, U1 (bottom strip) and L2, U2 (top strip). A lower row hangs below
# its base, an upper row stands on it. Rows are drawn 300 um apart and moved
# together once the channels are known.
foreach row {L1 U1 L2 U2} base {0 300 600 900} {
    set cursor($row) 0.0
    set row_base($row) $base
}
set gap 1.4
set mos_count 0
set instances {}

# Geometry of the kit's MOS generator, offsets from the diffusion edge (W/2):
# gate contact pad band, guard ring metal band and well edge.
array set pad_band  {n {0.145 0.405} p {0.19 0.45}}
array set ring_band {n {0.70 0.90}   p {0.745 0.945}}
array set well_edge {n 1.05 p 1.095}

proc place {generator params cx cy} {
    global mos_count
    incr mos_count
    set inst d$mos_count
    box 0 0 0 0
    magic::gencell $generator $inst {*}$params
    select cell $inst
    set bb [box values]
    set w [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set llx [expr {round($cx * 200) - $w / 2}]
    set lly [expr {round($cy * 200) - $h / 2}]
    move to $llx $lly
    select clear
    lappend ::instances $inst
    extend [expr {$llx / 200.0}] [expr {$lly / 200.0}] [expr {($llx + $w) / 200.0}] [expr {($lly + $h) / 200.0}]
    return [list $inst [expr {$w / 200.0}] [expr {$h / 200.0}]]
}

# One MOS device: nets are gate, even columns, odd columns and body.
proc mos {model w l nf nets row {shift 0.0} {ybase ""}} {
    global cursor gap pad_band ring_band well_edge
    if {$ybase eq ""} { set ybase $::row_base($row) }
    lassign $nets gate even odd body
    set kind [expr {[string match *nfet* $model] ? "n" : "p"}]
    set wf [expr {double($w) / $nf}]
    if {$nf == 1} {
        set dx [expr {$l + 0.29}]
    } else {
        set dx [expr {max($l + 0.29, 0.48)}]
    }
    set width [expr {$nf * $dx + 1.67}]
    set height [expr {$wf + 2 * $well_edge($kind)}]

    # toward the channel: +1 in a lower row, -1 in an upper row
    set s [expr {[string match L* $row] ? 1 : -1}]
    set cx [grid [expr {$cursor($row) + 0.4 + $width / 2.0 + $shift}]]
    set cy [grid [expr {$ybase - $s * $height / 2.0}]]
    set cursor($row) [expr {$cursor($row) + 0.4 + $width + $gap}]

    set params [dict merge [sky130::${model}_defaults] \
        [list w $wf l $l nf $nf guard 1 viagt [expr {$s > 0 ? 100 : 0}] \
              viagb [expr {$s > 0 ? 0 : 100}]]]
    lassign [place sky130::$model $params $cx $cy] inst

    set x0 [expr {$cx - $nf * $dx / 2.0}]
    set xn [expr {$cx + $nf * $dx / 2.0}]
    set half [expr {$wf / 2.0}]

    # gate strap
    lassign $pad_band($kind) p0 p1
    set g0 [expr {$x0 + $dx / 2.0}]
    set g1 [expr {$xn - $dx / 2.0}]
    set hl [expr {max($l / 2.0, 0.165)}]
    if {$nf > 1} {
        foreach side {1 -1} {
            rect poly [expr {$g0 - $hl}] [expr {$cy + $side * ($half + 0.12)}] \
                [expr {$g1 + $hl}] [expr {$cy + $side * ($half + $p1 + 0.035)}]
        }
    }
    rect metal1 [expr {$g0 - 0.2}] [expr {$cy - $s * ($half + $p0)}] \
        [expr {$g1 + 0.2}] [expr {$cy - $s * ($half + $p1)}]
    set xg [expr {$xn + 0.65}]
    rect metal1 [expr {$g0 - 0.145}] [expr {$cy + $s * ($half + $p0)}] \
        [expr {$xg + 0.13}] [expr {$cy + $s * ($half + $p1)}]
    set yg [expr {$cy + $s * ($half + ($p0 + $p1) / 2.0)}]
    via1 $xg $yg h
    exit_point $gate $xg $yg $row

    # body tap
    lassign $ring_band($kind) r0 r1
    set yb [expr {$cy + $s * ($half + ($r0 + $r1) / 2.0)}]
    set xb [expr {$x0 - 1.1}]
    rect metal1 [expr {$xb - 0.13}] [expr {$yb - 0.13}] [expr {$x0 - 0.5}] [expr {$yb + 0.13}]
    via1 $xb $yb h
    exit_point $body $xb $yb $row

    # source and drain
    set q [expr {$wf >= 1 ? max($wf / 4.0, 0.26) : 0.0}]
    set yfar [expr {$cy - $s * $q}]
    set ynear [expr {$cy + $s * $q}]
    for {set i 0} {$i <= $nf} {incr i} {
        via1 [expr {$x0 + $i * $dx}] [expr {$i % 2 ? $ynear : $yfar}] v
    }
    set xlast_even [expr {$x0 + 2 * ($nf / 2) * $dx}]
    set xlast_odd [expr {$x0 + (2 * (($nf - 1) / 2) + 1) * $dx}]
    rect metal2 [expr {$x0 - 0.5}] [expr {$yfar - 0.19}] [expr {$xlast_even + 0.13}] [expr {$yfar + 0.19}]
    rect metal2 [expr {$x0 + $dx - 0.13}] [expr {$ynear - 0.19}] [expr {$xlast_odd + 0.13}] [expr {$ynear + 0.19}]
    exit_point $even [expr {$x0 - 0.35}] $yfar $row
    exit_point $odd [expr {$x0 + $dx}] $ynear $row
    well_box [expr {$cx - $width / 2.0}] [expr {$cy - $height / 2.0}] \
        [expr {$cx + $width / 2.0}] [expr {$cy + $height / 2.0}]
}

# ----------------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------------
# Devices report their well boxes here while a group is open.
set block_open 0
proc well_box {x1 y1 x2 y2} {
    global block_open block_boxes
    if {!$block_open} return
    lappend block_boxes [list $x1 $y1 $x2 $y2]
}

proc advance {row distance} {
    set ::cursor($row) [expr {$::cursor($row) + $distance}]
}

# A group of devices gets an n-tap ring 1.2 um outside their wells. A shared
# group lies in one n-well on the ring's net. A deep group isolates the
# p-wells of its NMOS: deep n-well under it all, n-well everywhere else, and
# the ring on vdd.
proc group_begin {} {
    set ::block_open 1
    set ::block_boxes {}
}

proc tap_ring {x1 y1 x2 y2 net row} {
    set t 0.41
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + $t}] x] \
                       [list $x1 [expr {$y2 - $t}] $x2 $y2 x] \
                       [list $x1 $y1 [expr {$x1 + $t}] $y2 y] \
                       [list [expr {$x2 - $t}] $y1 $x2 $y2 y]] {
        lassign $side a b c d along
        rect nsubdiff $a $b $c $d
        rect locali [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect metal1 [expr {$a + 0.09}] [expr {$b + 0.09}] [expr {$c - 0.09}] [expr {$d - 0.09}]
        # contacts stop short of the corners, where the spacing rules bite
        lassign [expr {$along eq "x" ? {0.5 0.12} : {0.12 0.5}}] ix iy
        foreach layer {nsubdiffcont mcon} {
            rect $layer [expr {$a + $ix}] [expr {$b + $iy}] [expr {$c - $ix}] [expr {$d - $iy}]
        }
    }
    set x [expr {$x1 + 0.205}]
    set y [expr {[string match L* $row] ? $y2 - 0.205 : $y1 + 0.205}]
    via1 $x $y h
    exit_point $net $x $y $row
}

proc group_end {kind net row} {
    set ::block_open 0
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $::block_boxes {
        set x1 [expr {min($x1, [lindex $b 0])}]
        set y1 [expr {min($y1, [lindex $b 1])}]
        set x2 [expr {max($x2, [lindex $b 2])}]
        set y2 [expr {max($y2, [lindex $b 3])}]
    }
    tap_ring [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.2}] $net $row
    if {$kind eq "shared"} {
        rect nwell [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}]
        return
    }
    rect dnwell [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}]
    rect nwell [expr {$x1 - 1.9}] [expr {$y1 - 1.9}] [expr {$x2 + 1.9}] [expr {$y2 + 1.9}]
}

# ----------------------------------------------------------------------------
# Poly resistor
# ----------------------------------------------------------------------------
# Segments of the kit's generator joined in series by metal1, both ends on
# the channel side. The count must be even for that.
proc resistor {length segments nets row} {
    global cursor gap
    lassign $nets first last
    set seg [expr {double($length) / $segments}]
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w 0.35 l $seg nx $segments snake 0 guard 1]]
    set pitch 0.83
    set width [expr {$segments * $pitch + 2 * 0.595}]
    set cx [grid [expr {$cursor($row) + 0.4 + $width / 2.0}]]
    set cy [grid [expr {$::row_base($row) + $seg / 2.0 + 2.91}]]
    lassign [place sky130::sky130_fd_pr__res_high_po_0p35 $params $cx $cy] inst w h
    set cursor($row) [expr {$cursor($row) + 0.4 + $w + $gap}]

    set top [expr {$cy + $seg / 2.0}]
    set bottom [expr {$cy - $seg / 2.0}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set xa [expr {$cx + ($i - ($segments - 1) / 2.0) * $pitch}]
        set xb [expr {$xa + $pitch}]
        if {$i % 2 == 0} {
            rect metal1 [expr {$xa - 0.125}] [expr {$top + 1.5}] [expr {$xb + 0.125}] [expr {$top + 2.05}]
        } else {
            rect metal1 [expr {$xa - 0.125}] [expr {$bottom - 2.05}] [expr {$xb + 0.125}] [expr {$bottom - 1.5}]
        }
    }
    foreach i [list 0 [expr {$segments - 1}]] net [list $first $last] {
        set x [expr {$cx + ($i - ($segments - 1) / 2.0) * $pitch}]
        set y [expr {$bottom - 0.8}]
        via1 $x $y v
        exit_point $net $x $y $row
    }
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
set pins {}
set port_order {vdd vss inp inn outp outn chop chopb reset ibias vcm vgp vgn xp xn oap oan cms}
proc pin {net row} {
    global cursor gap
    set x [grid [expr {$cursor($row) + 0.5}]]
    lappend ::pins [list $net $x $row]
    set cursor($row) [expr {$cursor($row) + 1.0 + $gap}]
}

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# Common-centroid quad: XMP1 (A) and XMP2 (B) in two halves each, B A in the
# row next to the channel and A B above it, with a dummy at every row end.
# The upper half is offset by 3.55 um and every device spaced by 2.55 um more,
# so that its metal4 stubs pass between those of the lower half.
proc input_pair {row} {
    global cursor P
    set a {vgp tail fn tail}
    set b {vgn tail fp tail}
    set dummy {tail tail tail tail}
    set start $cursor($row)
    group_begin
    foreach nets [list $dummy $b $a $dummy] nf {2 20 20 2} {
        mos $P [expr {$nf * 10}] 0.25 $nf $nets $row
        advance $row 2.55
    }
    set end $cursor($row)
    set cursor($row) $start
    set ybase [expr {$::row_base($row) + 10 + 2 * 1.095 + 1.4}]
    foreach nets [list $dummy $a $b $dummy] nf {2 20 20 2} {
        mos $P [expr {$nf * 10}] 0.25 $nf $nets $row 3.55 $ybase
        advance $row 2.55
    }
    group_end shared tail $row
    set cursor($row) [expr {max($end, $cursor($row)) + 3.55 + 1.5}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set N  sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set P  sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt

# L1: input chopper x1, reset switch and reset logic on isolated p-wells
advance L1 1.5
group_begin
pin inp L1
mos $P   4    0.15 1 {chop       vdd x1.chop_n  vdd} L1
mos $N   2    0.15 1 {chop       vss x1.chop_n  vss} L1
mos $PL  40   0.35 4 {x1.chop_n  inp xp         vdd} L1
mos $PL  40   0.35 4 {x1.chopb_n inp xn         vdd} L1
mos $NL  20   0.15 2 {chop       inp xp         inp} L1
mos $NL  20   0.15 2 {chopb      inp xn         inp} L1
pin chop L1
pin chopb L1
mos $NL  20   0.15 2 {chopb      inn xp         inn} L1
mos $NL  20   0.15 2 {chop       inn xn         inn} L1
mos $PL  40   0.35 4 {x1.chopb_n inn xp         vdd} L1
mos $PL  40   0.35 4 {x1.chop_n  inn xn         vdd} L1
mos $N   2    0.15 1 {chopb      vss x1.chopb_n vss} L1
mos $P   4    0.15 1 {chopb      vdd x1.chopb_n vdd} L1
pin inn L1
mos $NL  20   0.15 2 {rst        xn  xp         xn} L1
mos $PL  40   0.35 4 {rstb       xn  xp         vdd} L1
pin reset L1
mos $P   1    0.15 1 {reset      vdd rstb       vdd} L1
mos $N   0.5  0.15 1 {reset      vss rstb       vss} L1
mos $P   4    0.15 1 {rstb       vdd rst        vdd} L1
mos $N   2    0.15 1 {rstb       vss rst        vss} L1
group_end deep vdd L1
advance L1 1.5

# L1: follower sinks
pin ibias L1
pin vcm L1
foreach side {a b b a} {
    set node [expr {$side eq "a" ? "lsp" : "lsn"}]
    mos $N 5 1 1 [list nlow vss $node vss] L1
}
mos $N   10   1    2 {nlow       vss cmref      vss} L1

# L1: reset sinks and their switches
foreach side {a b b a} {
    set node [expr {$side eq "a" ? "sinkp" : "sinkn"}]
    mos $N 15 1 3 [list nlow vss $node vss] L1
}
mos $N   4    0.15 1 {rst        sinkp lsp      vss} L1
mos $N   4    0.15 1 {rst        sinkn lsn      vss} L1
pin vss L1
pin vdd L1
pin outp L1
pin outn L1

# U1: output chopper x2
advance U1 0.5
mos $P   4    0.15 1 {chop       vdd x2.chop_n  vdd} U1
mos $N   2    0.15 1 {chop       vss x2.chop_n  vss} U1
mos $PL  20   0.35 2 {x2.chop_n  oap outn       vdd} U1
mos $PL  20   0.35 2 {x2.chopb_n oap outp       vdd} U1
mos $NL  10   0.15 1 {chop       oap outn       vss} U1
mos $NL  10   0.15 1 {chopb      oap outp       vss} U1
mos $NL  10   0.15 1 {chopb      oan outn       vss} U1
mos $NL  10   0.15 1 {chop       oan outp       vss} U1
mos $PL  20   0.35 2 {x2.chopb_n oan outn       vdd} U1
mos $PL  20   0.35 2 {x2.chop_n  oan outp       vdd} U1
mos $N   2    0.15 1 {chopb      vss x2.chopb_n vss} U1
mos $P   4    0.15 1 {chopb      vdd x2.chopb_n vdd} U1

# U1: common-mode sense resistors
resistor 1000 40 {cms lsp} U1
resistor 1000 40 {cms lsn} U1

# U1: fold tops, cascodes and level-shift followers
advance U1 1.0
group_begin
mos $P   12   0.5  1 {cmc        vdd pp         vdd} U1
mos $P   12   0.5  1 {cmc        vdd pn         vdd} U1
foreach side {a b b a} {
    lassign [expr {$side eq "a" ? {pp oap} : {pn oan}}] top out
    mos $P 12 0.5 1 [list pcas $top $out vdd] U1
}
foreach side {a b b a} {
    lassign [expr {$side eq "a" ? {oap lsp} : {oan lsn}}] gate source
    mos $N 30 0.5 3 [list $gate $source vdd $source] U1
}
mos $N   60   0.5  6 {vcm        cmref vdd      cmref} U1
group_end deep vdd U1

# L2: bias NMOS
advance L2 0.5
mos $N   4    4    1 {nbias      vss nbias      vss} L2
mos $N   4    4    1 {nbias      vss pcas       vss} L2
mos $N   1    3    1 {ncas       vss ncas       vss} L2
mos $N   20   1    2 {nlow       vss nlow       vss} L2

# L2: reset tees on isolated p-wells, under the input pair
# Each pair's deep n-well sits on the follower output that its tee joins, so
# the p-well junction on the tee node is held near zero bias. On vdd it would
# leak into the tee and on to the virtual ground.
advance L2 1.5
group_begin
mos $N   0.42 0.15 1 {rst        tee_n vgn      tee_n} L2
mos $N   0.42 0.15 1 {rst        tee_n lsp      tee_n} L2
group_end deep lsp L2
advance L2 10.5
group_begin
mos $N   0.42 0.15 1 {rst        tee_p vgp      tee_p} L2
mos $N   0.42 0.15 1 {rst        tee_p lsn      tee_p} L2
group_end deep lsn L2
advance L2 1.5

# L2: fold sinks and cascodes
foreach side {a b b a a b b a} {
    set drain [expr {$side eq "a" ? "fp" : "fn"}]
    mos $N 11 4 1 [list nbias vss $drain vss] L2
}
foreach side {a b b a} {
    lassign [expr {$side eq "a" ? {fp oap} : {fn oan}}] fold out
    mos $N 10 0.5 2 [list ncas $fold $out vss] L2
}

# L2: CMFB loads
foreach side {a b b a} {
    set node [expr {$side eq "a" ? "cmx" : "cmy"}]
    mos $N 0.5 1 1 [list $node vss $node vss] L2
}
mos $N   2.5  1    1 {cmx        vss cmc        vss} L2

# U2: pseudo-resistors, each in its own n-well, and the input pair
# Every pseudo-resistor well sits on a follower output, so no well junction
# faces a virtual ground.
advance U2 0.5
mos $P   0.42 1    1 {pseudo_p   lsn pseudo_p   lsn} U2
mos $P   0.42 1    1 {pseudo_n   lsp pseudo_n   lsp} U2
mos $P   0.42 1    1 {pseudo_p   vgp pseudo_p   lsn} U2
mos $P   0.42 1    1 {pseudo_n   vgn pseudo_n   lsp} U2
pin vgp U2
pin vgn U2
input_pair U2

# U2: tail source and bias PMOS
mos $P   90   1    9 {ibias      vdd tail       vdd} U2
mos $P   5    1    1 {ibias      vdd ibias      vdd} U2
mos $P   5    1    1 {ibias      vdd nbias      vdd} U2
mos $P   5    1    1 {ibias      vdd ncas       vdd} U2
mos $P   2.5  1    1 {ibias      vdd nlow       vdd} U2
mos $P   5    1    1 {ibias      vdd cmt        vdd} U2
mos $P   0.5  0.5  1 {pcas       vdd pcas       vdd} U2
mos $P   4.1  0.5  1 {cmc        vdd cmc        vdd} U2

# U2: CMFB pair on its own n-well
advance U2 1.0
group_begin
foreach side {a b b a} {
    lassign [expr {$side eq "a" ? {cms cmx} : {cmref cmy}}] gate drain
    mos $P 5 0.5 1 [list $gate cmt $drain cmt] U2
}
group_end shared cmt U2
advance U2 1.0
pin cms U2
pin oap U2
pin oan U2
pin xp U2
pin xn U2

# Devices are flattened only now. The kit's paint rules turn diffusion under
# newly painted n-well into p-type, so the wells must be down first and each
# NMOS then brings its own p-well over the group's n-well.
foreach inst $instances { flatten -doinplace $inst }

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
array set strip {L1 1 U1 1 L2 2 U2 2}
set right -1e9
foreach band {0 1 2 3} { set right [expr {max($right, [lindex $extent($band) 2])}] }

# nets seen by each channel, and spines for those seen by both
foreach channel {1 2} { set reach($channel) [dict create] }
foreach stub $stubs {
    lassign $stub net x y row
    dict lappend reach($strip($row)) $net $x
}
foreach item $pins {
    lassign $item net x row
    dict lappend reach($strip($row)) $net $x
}
set spine_x [dict create]
foreach net [lsort [dict keys $reach(1)]] {
    if {![dict exists $reach(2) $net]} continue
    set x [expr {$right + 1.0 + 0.8 * [dict size $spine_x]}]
    dict set spine_x $net $x
    dict lappend reach(1) $net $x
    dict lappend reach(2) $net $x
}

# One metal3 track per net, packed left to right into as few rows as possible.
# The virtual grounds get the top rows of channel 2, next to the input pair,
# between supply and tail tracks on both sides.
set reserved(1) {}
set reserved(2) {vdd vgp tail vgn vss}
foreach channel {1 2} {
    set spans {}
    dict for {net xs} $reach($channel) {
        set xs [lsort -real $xs]
        lappend spans [list $net [expr {[lindex $xs 0] - 0.6}] [expr {[lindex $xs end] + 0.6}]]
    }
    set track_end {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        if {$net in $reserved($channel)} continue
        set k 0
        while {$k < [llength $track_end] && [lindex $track_end $k] + 0.5 > $x1} { incr k }
        if {$k == [llength $track_end]} { lappend track_end $x2 } else { lset track_end $k $x2 }
        set track($channel,$net) [list $k $x1 $x2]
    }
    set rows [expr {[llength $track_end] + [llength $reserved($channel)]}]
    foreach span $spans {
        lassign $span net x1 x2
        set i [lsearch $reserved($channel) $net]
        if {$i >= 0} { set track($channel,$net) [list [expr {$rows - 1 - $i}] $x1 $x2] }
    }
    set height($channel) [expr {max(9.5, 1.3 + 0.8 * ($rows - 1) + 2.3)}]
}

# rows onto the channels: U1 on channel 1, L2 6 um above U1, U2 on channel 2
set row_y(L1) 0.0
set row_y(U1) [grid $height(1)]
set u1_top [expr {[lindex $extent(1) 3] - 300 + $row_y(U1)}]
set row_y(L2) [grid [expr {$u1_top + 6.0 + 600 - [lindex $extent(2) 1]}]]
set row_y(U2) [grid [expr {$row_y(L2) + $height(2)}]]
foreach row {U1 L2 U2} band {1 2 3} {
    set drop($row) [expr {$row_base($row) - $row_y($row)}]
    box values -20000 [expr {($band * 300 - 150) * 200}] 600000 [expr {($band * 300 + 150) * 200}]
    select area
    move s [grid $drop($row)]um
    select clear
}
set drop(L1) 0.0
set bottom [lindex $extent(0) 1]
set top [expr {[lindex $extent(3) 3] - $drop(U2)}]

foreach name [array names track] {
    lassign [split $name ,] channel net
    lassign $track($name) k x1 x2
    set y [expr {$row_y([expr {$channel == 1 ? "L1" : "L2"}]) + 1.3 + 0.8 * $k}]
    set track($name) $y
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

dict for {net x} $spine_x {
    set y1 $track(1,$net)
    set y2 $track(2,$net)
    rect metal2 [expr {$x - 0.15}] [expr {$y1 - 0.2}] [expr {$x + 0.15}] [expr {$y2 + 0.2}]
    square via2 $x $y1 0.28
    square via2 $x $y2 0.28
}

foreach stub $stubs {
    lassign $stub net x y row
    set yt $track($strip($row),$net)
    set y [expr {$y - $drop($row)}]
    if {[string match L* $row]} {
        rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$yt + 0.2}]
        square via2 $x $yt 0.28
    } else {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
        square via2 $x $y 0.28
        rect metal3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
        square via3 $x $y 0.32
        rect metal4 [expr {$x - 0.17}] [expr {$yt - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        square via3 $x $yt 0.32
    }
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
foreach item $pins {
    lassign $item net x row
    set yt $track($strip($row),$net)
    if {$row eq "L1"} {
        rect metal2 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] [expr {$yt + 0.2}]
        square via2 $x $yt 0.28
        set edge [list [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] [expr {$bottom + 1.0}]]
    } else {
        set yv [expr {$row_y(U2) + 0.5}]
        rect metal2 [expr {$x - 0.5}] [expr {$yv - 0.2}] [expr {$x + 0.5}] $top
        square via2 $x $yv 0.28
        rect metal3 [expr {$x - 0.2}] [expr {$yv - 0.35}] [expr {$x + 0.2}] [expr {$yv + 0.35}]
        square via3 $x $yv 0.32
        rect metal4 [expr {$x - 0.2}] [expr {$yt - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
        square via3 $x $yt 0.32
        set edge [list [expr {$x - 0.5}] [expr {$top - 1.0}] [expr {$x + 0.5}] $top]
    }
    box values {*}[lmap v $edge {expr {round($v * 200)}}]
    label $net c metal2
    port make [expr {[lsearch $port_order $net] + 1}]
}

# ----------------------------------------------------------------------------
# Origin at the lower-left corner
# ----------------------------------------------------------------------------
set left 1e9
set right -1e9
foreach band {0 1 2 3} {
    set left [expr {min($left, [lindex $extent($band) 0])}]
    set right [expr {max($right, [lindex $extent($band) 2])}]
}
box values [expr {round($left * 200)}] [expr {round($bottom * 200)}] \
    [expr {round($right * 200)}] [expr {round($top * 200)}]
select area
move to 0 0
select clear

# One pass of the checker clears the pending-check areas that drawing with
# the checker off leaves in the cell, and that would widen its bounding box.
drc on
drc catchup
puts "ccia_core: [expr {$right - $left}] x [expr {$top - $bottom}] um"
foreach item $pins {
    puts "pin [lindex $item 0] [lindex $item 2] x = [expr {[lindex $item 1] - $left}]"
}

cd $layout_dir
save ccia_core
quit -noprompt
