# ----------------------------------------------------------------------------
# ccia_array.tcl   capacitor array of the CCIA
# ----------------------------------------------------------------------------
# Run by Magic from the project root with the kit's magicrc. Writes
# ccia_array.mag and the generator's unit cell into build/layout.

# ----------------------------------------------------------------------------
# Unit arrangement
# ----------------------------------------------------------------------------
# Top row first, column 0 on the left, inside a full ring of dummy units.
# Every row holds one side only (P rows on vgp, N rows on vgn, in the order
# P N N P), so a row's metal5 track crosses no top plate of the other side.
# Each even group is symmetric about the array's centre on both sides; the
# odd groups keep their one extra unit next to the centre.
set map {
    PPPPP...XPPPPP
    NNNNN...xNNNNN
    NNNNNyzzyNNNNN
    PPPPPYZZYPPPPP
    PPPPPZDFZPPPPP
    NNNNNzdfzNNNNN
    NNNNNf.dfNNNNN
    PPPPPF.DFPPPPP
    PPPPPFFWFPPPPP
    NNNNNffwfNNNNN
    NNNNNzfdzNNNNN
    PPPPPZFDZPPPPP
    PPPPPYZZYPPPPP
    NNNNNyzzyNNNNN
    NNNNNxcC.NNNNN
    PPPPPXCc.PPPPP
}

# top plate, bottom plate
array set plates {
    P {vgp xp}        N {vgn xn}
    F {vgp oan}       f {vgn oap}
    D {vgp dacp}      d {vgn dacn}
    W {vgp offp[0]}   w {vgn offn[0]}
    X {vgp offp[1]}   x {vgn offn[1]}
    Y {vgp offp[2]}   y {vgn offn[2]}
    Z {vgp offp[3]}   z {vgn offn[3]}
    C {cms oap}       c {cms oan}
    . {vss vss}
}

# buses below the array, top to bottom
set buses {cms xp xn oap oan dacp dacn offp[3] offp[2] offp[1] offp[0]
           offn[3] offn[2] offn[1] offn[0] vss}

# ----------------------------------------------------------------------------
# Geometry, um
# ----------------------------------------------------------------------------
# Offsets are from the centre of a unit's metal3 plate, the generator's origin.
# The 1.29 um gap between plates keeps every capm 1.34 um from unrelated
# metal3 (capm.11 in Magic's rules).
set unit_size      4.85
set pitch_x        8.0
set pitch_y        7.0
set plate_half_x   3.355
set plate_half_y   2.625
set top_left      -2.96
set top_right      1.5
set strap_left     2.855
set slot_first    -2.8
set slot_pitch     0.7
set track_width    0.3
set via4_left     -4.215
set track_half     0.8
set trunk_width    2.0
set trunk_gap      1.0
set bus_width      0.5
set bus_pitch      1.0
set bus_gap        1.6
set riser_width    0.5

set rows    [llength $map]
set columns [string length [lindex $map 0]]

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

proc label_rect {text layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
}

# Unit centres. Row 0 is the bottom row of the map; the ring takes row and
# column -1 and the row and column past the last.
proc unit_x {c} { return [expr {$c * $::pitch_x}] }
proc unit_y {r} { return [expr {$r * $::pitch_y}] }

proc role {r c} {
    if {$r < 0 || $c < 0 || $r >= $::rows || $c >= $::columns} { return . }
    return [string index [lindex $::map [expr {$::rows - 1 - $r}]] $c]
}

# ----------------------------------------------------------------------------
# Unit cell
# ----------------------------------------------------------------------------
file mkdir build/layout
cd build/layout
file delete -force ccia_array.mag
load ccia_array -silent
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_seed w $unit_size l $unit_size
set unit_cell [instance list celldef unit_seed]
select cell unit_seed
delete
select clear

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        box values 0 0 0 0
        getcell $unit_cell child 0 0 parent [um [unit_x $c]] [um [unit_y $r]]
        identify unit_[expr {$r + 1}]_[expr {$c + 1}]
    }
}

# ----------------------------------------------------------------------------
# Track slots of each column
# ----------------------------------------------------------------------------
# Every bottom-plate net of a column runs on its own metal2 track under the
# column, in the order of the bus list.
for {set c -1} {$c <= $columns} {incr c} {
    set nets {}
    for {set r -1} {$r <= $rows} {incr r} {
        lappend nets [lindex $plates([role $r $c]) 1]
    }
    set slot 0
    foreach net $buses {
        if {$net in $nets} {
            set track($c,$net) [expr {$slot_first + $slot * $slot_pitch}]
            incr slot
        }
    }
}

# ----------------------------------------------------------------------------
# Bus rows
# ----------------------------------------------------------------------------
set left_x   [expr {[unit_x -1] - $plate_half_x - $trunk_gap - $trunk_width}]
set right_x  [expr {[unit_x $columns] + $plate_half_x + $trunk_gap + $trunk_width}]
set bus_top  [expr {[unit_y -1] - $plate_half_y - $bus_gap}]
set index 0
foreach net $buses {
    set bus_y($net) [expr {$bus_top - $index * $bus_pitch - $bus_width / 2.0}]
    incr index
}
set bottom_y [expr {$bus_y(vss) - $bus_width / 2.0}]

foreach net $buses {
    set y $bus_y($net)
    rect metal3 $left_x [expr {$y - $bus_width / 2.0}] $right_x [expr {$y + $bus_width / 2.0}]
    label_rect $net metal3 $left_x [expr {$y - $bus_width / 2.0}] \
        [expr {$left_x + $bus_width}] [expr {$y + $bus_width / 2.0}]
}

# ----------------------------------------------------------------------------
# Bottom-plate tabs, tracks and bus contacts
# ----------------------------------------------------------------------------
# The via2 sits on a metal3 tab above the plate, 0.2 um clear of the capm,
# because via2 may not touch the capm.
for {set c -1} {$c <= $columns} {incr c} {
    foreach name [array names track "$c,*"] {
        set net [lindex [split $name ,] 1]
        set x [expr {[unit_x $c] + $track($name)}]
        set high -1e9
        for {set r -1} {$r <= $rows} {incr r} {
            if {[lindex $plates([role $r $c]) 1] ne $net} { continue }
            set y [expr {[unit_y $r] + $plate_half_y}]
            rect metal3 [expr {$x - 0.165}] [expr {$y - 0.025}] [expr {$x + 0.165}] [expr {$y + 0.305}]
            rect via2   [expr {$x - 0.14}]  $y                  [expr {$x + 0.14}]  [expr {$y + 0.28}]
            set high [expr {$y + 0.38}]
        }
        set low [expr {$bus_y($net) - $bus_width / 2.0}]
        rect metal2 [expr {$x - $track_width / 2.0}] $low [expr {$x + $track_width / 2.0}] $high
        rect via2 [expr {$x - 0.14}] [expr {$bus_y($net) - 0.14}] [expr {$x + 0.14}] [expr {$bus_y($net) + 0.14}]
    }
}

# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------
# Top plate strapped to the bottom plate's metal4 contact, so that the unit is
# a shorted dummy on vss.
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        if {[role $r $c] ne "."} { continue }
        set x [unit_x $c]
        set y [unit_y $r]
        rect metal4 [expr {$x + $top_right - 0.1}] [expr {$y - 1.0}] \
            [expr {$x + $strap_left + 0.05}] [expr {$y + 1.0}]
    }
}

# ----------------------------------------------------------------------------
# Top plates on vgp and vgn
# ----------------------------------------------------------------------------
# One metal5 track crosses each row over its top plates and ends on the vgp
# trunk at the left or the vgn trunk at the right. Magic refuses a via4 over
# the generator's mimcc, so each via4 sits on a metal4 tongue of the top plate
# in the gap left of the unit.
set vgp_trunk_right [expr {$left_x + $trunk_width}]
set vgn_trunk_left  [expr {$right_x - $trunk_width}]
for {set r 0} {$r < $rows} {incr r} {
    set y [unit_y $r]
    set vgp_end -1e9
    set vgn_end  1e9
    for {set c 0} {$c < $columns} {incr c} {
        set top [lindex $plates([role $r $c]) 0]
        if {$top ni {vgp vgn}} { continue }
        set x [expr {[unit_x $c] + $via4_left}]
        if {$top eq "vgp"} {
            set vgp_end [expr {max($vgp_end, $x + 1.5)}]
        } else {
            set vgn_end [expr {min($vgn_end, $x - 0.32)}]
        }
        rect metal4 $x [expr {$y - 0.59}] [expr {[unit_x $c] + $top_left + 0.06}] [expr {$y + 0.59}]
        rect via4   $x [expr {$y - 0.59}] [expr {$x + 1.18}] [expr {$y + 0.59}]
    }
    if {$vgp_end > $left_x} {
        rect metal5 $left_x [expr {$y - $track_half}] $vgp_end [expr {$y + $track_half}]
    }
    if {$vgn_end < $right_x} {
        rect metal5 $vgn_end [expr {$y - $track_half}] $right_x [expr {$y + $track_half}]
    }
}

set trunk_top [expr {[unit_y [expr {$rows - 1}]] + $track_half}]
rect metal5 $left_x $bottom_y $vgp_trunk_right $trunk_top
rect metal5 $vgn_trunk_left $bottom_y $right_x $trunk_top
label_rect vgp metal5 $left_x $bottom_y $vgp_trunk_right [expr {$bottom_y + $trunk_width}]
label_rect vgn metal5 $vgn_trunk_left $bottom_y $right_x [expr {$bottom_y + $trunk_width}]

# ----------------------------------------------------------------------------
# Top plates on cms
# ----------------------------------------------------------------------------
# A metal4 riser in the gap left of each CMFB unit runs down to the cms bus.
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {[lindex $plates([role $r $c]) 0] ne "cms"} { continue }
        set x [expr {[unit_x $c] - $plate_half_x - 0.36 - $riser_width}]
        set y [unit_y $r]
        rect metal4 $x [expr {$y - 1.0}] [expr {[unit_x $c] + $top_left + 0.06}] [expr {$y + 1.0}]
        rect metal4 $x [expr {$bus_y(cms) - 0.25}] [expr {$x + $riser_width}] [expr {$y + 1.0}]
        rect via3 [expr {$x + 0.09}] [expr {$bus_y(cms) - 0.16}] [expr {$x + 0.41}] [expr {$bus_y(cms) + 0.16}]
    }
}

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------
select top cell
writeall force $unit_cell ccia_array
quit -noprompt
