# ----------------------------------------------------------------------------
# ccia.tcl   top cell of the CCIA, core and capacitor array
# ----------------------------------------------------------------------------
# Run by Magic from the project root after ccia_core.tcl and ccia_array.tcl,
# whose cells it reads from build/layout. Writes ccia.mag there.

# ----------------------------------------------------------------------------
# Geometry, um
# ----------------------------------------------------------------------------
# Heights are above the core's top edge. The vgn run lies one metal5 pitch
# above the vgp run, so the two pins may sit close together in either order.
set stack_y       1.8
set vgn_run_y     5.2
set array_gap     7.0
set pad_half      0.3
set via_half      0.2
set via4_half     0.59
set m5_half       0.8
set riser_half    0.25
set stub_half     0.5
set stub_depth    2.0
set vss_width     1.0
set vss_drop      4.0
set vss_margin    3.0

set ports {vdd vss inp inn outp outn dacp dacn offp[3] offp[2] offp[1] offp[0]
           offn[3] offn[2] offn[1] offn[0] chop chopb reset ibias vcm}
set core_top    {vgp vgn xp xn oap oan cms}
set core_bottom {vdd vss inp inn outp outn chop chopb reset ibias vcm}
set array_only  {dacp dacn offp[3] offp[2] offp[1] offp[0] offn[3] offn[2] offn[1] offn[0]}
set array_buses [concat {cms xp xn oap oan} $array_only vss]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc bbox {cell} {
    load $cell
    select top cell
    return [box values]
}

# Rectangle of the metal piece under a label of a cell, in the cell's frame
proc pin_rect {cell name layer} {
    load $cell
    select top cell
    box values -1e6um -1e6um -1e6um -1e6um
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 < -1e5} { error "$cell has no label $name" }
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box values [um $x] [um $y] [um $x] [um $y]
    select chunk $layer
    set chunk [box values]
    select clear
    return $chunk
}

# via2 and via3 stacked on a metal3 pad, centred on (x, y)
proc stack_m2_m4 {x y} {
    global pad_half via_half
    rect metal3 [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
    rect via2   [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
    rect via3   [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

proc via4_at {x y} {
    global via4_half
    rect via4 [expr {$x - $via4_half}] [expr {$y - $via4_half}] [expr {$x + $via4_half}] [expr {$y + $via4_half}]
}

cd build/layout
file delete -force ccia.mag
units microns

# ----------------------------------------------------------------------------
# Interface of the core and the array
# ----------------------------------------------------------------------------
# Pin positions come from the cells' labels, in the frame of the placed core.
lassign [bbox ccia_core] core_x1 core_y1 core_x2 core_y2
set core_width  [expr {$core_x2 - $core_x1}]
set core_height [expr {$core_y2 - $core_y1}]
foreach name $core_top {
    lassign [pin_rect ccia_core $name metal2] x1 y1 x2 y2
    if {abs($y2 - $core_y2) > 0.01} { puts "warning: core pin $name ends [expr {$core_y2 - $y2}] um below the top edge" }
    set top_pin($name) [expr {($x1 + $x2) / 2.0 - $core_x1}]
    set top_end($name) [expr {$y2 - $core_y1}]
}
foreach name $core_bottom {
    lassign [pin_rect ccia_core $name metal2] x1 y1 x2 y2
    if {abs($y1 - $core_y1) > 0.01} { puts "warning: core pin $name ends [expr {$y1 - $core_y1}] um above the bottom edge" }
    set bottom_pin($name) [expr {($x1 + $x2) / 2.0 - $core_x1}]
    set bottom_end($name) [expr {$y1 - $core_y1}]
}

lassign [bbox ccia_array] array_x1 array_y1 array_x2 array_y2
foreach name {vgp vgn} {
    set trunk($name) [pin_rect ccia_array $name metal5]
}
foreach name $array_buses {
    set bus($name) [pin_rect ccia_array $name metal3]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Core at the origin. The array stands above it, centred between the core's
# vgp and vgn pins but kept within the core's width where the core is the
# wider, which shortens neither run in sum and keeps the cell compact.
load ccia -silent
select top cell
box values 0 0 0 0
getcell ccia_core child [um $core_x1] [um $core_y1] parent 0um 0um
identify core

set dx [expr {($top_pin(vgp) + $top_pin(vgn)) / 2.0 - ($array_x1 + $array_x2) / 2.0}]
if {$array_x2 - $array_x1 <= $core_width} {
    set dx [expr {min(max($dx, -$array_x1), $core_width - $array_x2)}]
}
set dy [expr {$core_height + $array_gap - $array_y1}]
box values 0 0 0 0
getcell ccia_array child 0um 0um parent [um $dx] [um $dy]
identify array

proc shifted {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $::dx}] [expr {$y1 + $::dy}] [expr {$x2 + $::dx}] [expr {$y2 + $::dy}]]
}
set array_left  [expr {$array_x1 + $dx}]
set array_right [expr {$array_x2 + $dx}]

set ys [expr {$core_height + $stack_y}]
set yn [expr {$core_height + $vgn_run_y}]

foreach name $core_top {
    set x $top_pin($name)
    rect metal2 [expr {$x - $stub_half}] [expr {$top_end($name) - 0.5}] [expr {$x + $stub_half}] [expr {$ys + $pad_half}]
    stack_m2_m4 $x $ys
}

# ----------------------------------------------------------------------------
# Virtual grounds
# ----------------------------------------------------------------------------
# vgp run to the left trunk
set x $top_pin(vgp)
lassign [shifted $trunk(vgp)] tx1 ty1 tx2 ty2
via4_at $x $ys
rect metal5 $tx1 [expr {$ys - $m5_half}] $tx2 [expr {$ty1 + 1.0}]
rect metal5 [expr {min($tx1, $x - $m5_half)}] [expr {$ys - $m5_half}] \
    [expr {max($tx2, $x + $m5_half)}] [expr {$ys + $m5_half}]

# vgn run one level higher to the right trunk
set x $top_pin(vgn)
lassign [shifted $trunk(vgn)] tx1 ty1 tx2 ty2
rect metal4 [expr {$x - $via4_half}] [expr {$ys - $pad_half}] [expr {$x + $via4_half}] [expr {$yn + $via4_half}]
via4_at $x $yn
rect metal5 $tx1 [expr {$yn - $m5_half}] $tx2 [expr {$ty1 + 1.0}]
rect metal5 [expr {min($tx1, $x - $m5_half)}] [expr {$yn - $m5_half}] \
    [expr {max($tx2, $x + $m5_half)}] [expr {$yn + $m5_half}]

# ----------------------------------------------------------------------------
# Plate nets
# ----------------------------------------------------------------------------
# A metal4 riser from each pin crosses the lower buses to its own. A bus is
# lengthened where the pin lies beyond the array.
foreach name {xp xn oap oan cms} {
    set x $top_pin($name)
    lassign [shifted $bus($name)] bx1 by1 bx2 by2
    set by [expr {($by1 + $by2) / 2.0}]
    rect metal4 [expr {$x - $riser_half}] [expr {$ys - $pad_half}] [expr {$x + $riser_half}] [expr {$by + $riser_half}]
    rect via3 [expr {$x - 0.16}] [expr {$by - 0.16}] [expr {$x + 0.16}] [expr {$by + 0.16}]
    if {$x - $pad_half < $array_left || $x + $pad_half > $array_right} {
        rect metal3 [expr {min($array_left, $x - $pad_half)}] $by1 [expr {max($array_right, $x + $pad_half)}] $by2
    }
}

# ----------------------------------------------------------------------------
# Ground of the dummies
# ----------------------------------------------------------------------------
# The vss bus leaves the array on the side nearer the core's vss pin, runs
# down past the core and along below it to that pin.
lassign [shifted $bus(vss)] bx1 by1 bx2 by2
set by [expr {($by1 + $by2) / 2.0}]
set vh [expr {$vss_width / 2.0}]
set vy [expr {-$vss_drop}]
set x $bottom_pin(vss)
if {$x < $core_width / 2.0} {
    set vx [expr {min($array_left, 0.0) - $vss_margin - $vh}]
} else {
    set vx [expr {max($array_right, $core_width) + $vss_margin + $vh}]
}
rect metal3 [expr {min($vx - $vh, $array_left)}] $by1 [expr {max($vx + $vh, $array_right)}] $by2
rect metal4 [expr {$vx - $vh}] [expr {$vy - $vh}] [expr {$vx + $vh}] [expr {$by + $vh}]
rect via3 [expr {$vx - $vh + 0.1}] [expr {$by - 0.16}] [expr {$vx + $vh - 0.1}] [expr {$by + 0.16}]
rect metal4 [expr {min($vx, $x) - $vh}] [expr {$vy - $vh}] [expr {max($vx, $x) + $vh}] [expr {$vy + $vh}]
stack_m2_m4 $x $vy

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Core ports are labelled on metal2 stubs below the core, array ports on the
# left ends of their buses.
foreach name $core_bottom {
    set x $bottom_pin($name)
    set y1 [expr {$name eq "vss" ? $vy - $pad_half : -$stub_depth}]
    rect metal2 [expr {$x - $stub_half}] $y1 [expr {$x + $stub_half}] [expr {$bottom_end($name) + 0.5}]
    set label_rect($name) [list metal2 [expr {$x - $stub_half}] -$stub_depth [expr {$x + $stub_half}] [expr {-$stub_depth + 1.0}]]
}
foreach name $array_only {
    lassign [shifted $bus($name)] bx1 by1 bx2 by2
    rect metal3 $bx1 $by1 [expr {$bx1 + 0.5}] $by2
    set label_rect($name) [list metal3 $bx1 $by1 [expr {$bx1 + 0.5}] $by2]
}
set index 1
foreach name $ports {
    lassign $label_rect($name) layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------
select top cell
save ccia
quit -noprompt
