# bgr_core: 3 x 3 pnp array in common centroid below 21 interdigitated res_xhigh_po bars

# device sizes, from netlist/bgr_core.spice
set res_width 5.73        ;# XR1 and every shunt bar
set r1_length 173.8       ;# XR1
set bar_length 191.56     ;# XR2A1a .. XR2B2bc, three bars to a 574.67 um unit

# placement
set bar_pitch 6.21        ;# the generator's own spacing for nx > 1
set pnp_pitch 6.44        ;# fixed by the kit cell
set track_pitch 1.6
set track_width 0.8
set stub_width 0.8

load bgr_core
box 0 0 0 0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# resistor bars
# Position 10 is R1, 0 and 20 are shorted dummies. Each shunt unit has three
# bars whose positions average to 10, so every unit shares R1's centroid.
set bars {
    0 dummy_left  1 XR2A1a    2 XR2B1a    3 XR2B2aa   4 XR2A2aa
    5 XR2A2ba     6 XR2B2ba   7 XR2A2ab   8 XR2B2bb   9 XR2B2ab
    10 XR1        11 XR2A2bb  12 XR2A1b   13 XR2B1b   14 XR2A2bc
    15 XR2B1c     16 XR2B2bc  17 XR2A1c   18 XR2B2ac  19 XR2A2ac
    20 dummy_right
}

foreach {position name} $bars {
    set length [expr {$name eq "XR1" ? $r1_length : $bar_length}]
    set bottom [expr {($bar_length - $length) / 2.0}]
    box [um [expr {$position * $bar_pitch}]] [um $bottom] [um [expr {$position * $bar_pitch}]] [um $bottom]
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_5p73 $name \
        w $res_width l $length nx 1 m 1 snake 0 guard 0
    select cell $name
    set extent [box values]
    set bar_x($position) [expr {$position * $bar_pitch + $res_width / 2.0}]
    set bar_bottom($position) [magic::i2u [lindex $extent 1]]
    set bar_top($position) [magic::i2u [lindex $extent 3]]
}
set bars_top $bar_top(0)
set bars_bottom $bar_bottom(0)

# track rows above and below the bars
# Each net gets its own metal2 row, reached by a metal1 stub from every bar end
# it joins. Rows are listed from the bars outward, vss last.
set top_tracks {
    r2a1_ab {1 12}
    sa {4 17}
    r2a2a_bc {7 19}
    r2a2b_ab {5 11}
    nb {2 10}
    r2b1_bc {13 15}
    r2b2a_ab {3 9}
    rb1 {6 18}
    r2b2b_bc {8 16}
    vss {0 14 20}
}
set bottom_tracks {
    r2a1_bc {12 17}
    r2a2a_ab {4 7}
    ra1 {5 19}
    r2a2b_bc {11 14}
    r2b1_ab {2 13}
    sb {3 15}
    r2b2a_bc {9 18}
    r2b2b_ab {6 8}
    e2 {10}
    na {1}
    vss {0 16 20}
}

# pnp array
# Q1 sits in the middle under R1. The rings of neighbouring units overlap, so
# the collectors form one grid. Offsets below are the kit cell's own, from its
# lower left corner: emitter centre 3.35, collector ring 0.13 to 0.625 and
# base ring 0.945 to 1.305 in from each edge.
set pnp_x [expr {$bar_x(10) - $pnp_pitch - 3.35}]
set pnp_span [expr {3 * $pnp_pitch}]
set lowest_row [expr {$bars_bottom - 1.5 - ([llength $bottom_tracks] / 2 - 1) * $track_pitch}]
set pnp_y [expr {$lowest_row - 3.0 - $pnp_span - 0.13}]
box [um $pnp_x] [um $pnp_y] [um $pnp_x] [um $pnp_y]
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 XQ nx 3 ny 3

proc unit_centre {column row} {
    global pnp_x pnp_y pnp_pitch
    return [list [expr {$pnp_x + $column * $pnp_pitch + 3.35}] [expr {$pnp_y + $row * $pnp_pitch + 3.35}]]
}

# base and collector rings to vss
# Both rings are li only, so a metal1 strip with viali is laid over each
# column gap, and a bar over the outer collector at the top and bottom.
for {set gap 0} {$gap <= 3} {incr gap} {
    set x [expr {$pnp_x + $gap * $pnp_pitch}]
    set left [expr {$gap == 0 ? $x + 0.13 : $x - 1.045}]
    set right [expr {$gap == 3 ? $x + 0.13 : $x + 1.305}]
    rect metal1 $left [expr {$pnp_y + 0.13}] $right [expr {$pnp_y + $pnp_span + 0.13}]
    set collector_left [expr {$gap == 0 ? $x + 0.2 : $x - 0.3}]
    set collector_right [expr {$gap == 3 ? $x + 0.06 : $x + 0.55}]
    rect viali $collector_left [expr {$pnp_y + 0.2}] $collector_right [expr {$pnp_y + $pnp_span + 0.06}]
    for {set row 0} {$row < 3} {incr row} {
        set y [expr {$pnp_y + $row * $pnp_pitch}]
        if {$gap > 0} {
            rect viali [expr {$x - 1.0}] [expr {$y + 1.2}] [expr {$x - 0.75}] [expr {$y + 5.5}]
        }
        if {$gap < 3} {
            rect viali [expr {$x + 1.0}] [expr {$y + 1.2}] [expr {$x + 1.25}] [expr {$y + 5.5}]
        }
    }
}
foreach edge [list 0.13 [expr {$pnp_span - 0.365}]] {
    set y [expr {$pnp_y + $edge}]
    rect metal1 [expr {$pnp_x + 0.13}] $y [expr {$pnp_x + $pnp_span + 0.13}] [expr {$y + 0.495}]
    rect viali [expr {$pnp_x + 0.3}] [expr {$y + 0.07}] [expr {$pnp_x + $pnp_span - 0.04}] [expr {$y + 0.425}]
}

# Q2 emitter strap
# A metal2 ring over the eight outer units, each joined by via1.
lassign [unit_centre 0 0] ring_left ring_bottom
lassign [unit_centre 2 2] ring_right ring_top
rect metal2 [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_right + 0.6}] [expr {$ring_bottom + 0.6}]
rect metal2 [expr {$ring_left - 0.6}] [expr {$ring_top - 0.6}] [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
rect metal2 [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_left + 0.6}] [expr {$ring_top + 0.6}]
rect metal2 [expr {$ring_right - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
foreach {column row} {0 0  1 0  2 0  0 1  2 1  0 2  1 2  2 2} {
    lassign [unit_centre $column $row] x y
    via via1 $x $y 1.0
}

# Q1 emitter up to metal3
lassign [unit_centre 1 1] q1_x q1_y
via via1 $q1_x $q1_y 1.0
via metal2 $q1_x $q1_y 1.2
via via2 $q1_x $q1_y 0.8

# extra x reach for the rows that meet the pnp array and the vss line
set side_x -2.0
set reach(e2) $ring_left
set reach(na) $q1_x
set reach(vss) $side_x

proc track_row {tracks side} {
    global bar_x bar_top bar_bottom bars_top bars_bottom track_pitch track_width stub_width reach row_y
    set index 0
    foreach {net positions} $tracks {
        if {$side eq "top"} {
            set y [expr {$bars_top + 1.5 + $index * $track_pitch}]
        } else {
            set y [expr {$bars_bottom - 1.5 - $index * $track_pitch}]
        }
        set row_y($side,$net) $y
        set xs {}
        foreach position $positions {
            set x $bar_x($position)
            lappend xs $x
            if {$side eq "top"} {
                set start [expr {$bar_top($position) - 1.0}]
            } else {
                set start [expr {$bar_bottom($position) + 1.0}]
            }
            rect metal1 [expr {$x - $stub_width / 2}] [expr {min($start, $y)}] \
                [expr {$x + $stub_width / 2}] [expr {max($start, $y)}]
            via metal1 $x $y $stub_width
            via via1 $x $y 0.6
        }
        if {[info exists reach($net)]} {
            lappend xs $reach($net)
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - $track_width / 2}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $track_width / 2}]
        rect metal2 $left [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
        incr index
    }
}
track_row $top_tracks top
track_row $bottom_tracks bottom

# vss line down the left side, top row to bottom row and on to the pnp grid
set vss_top $row_y(top,vss)
set vss_bottom $row_y(bottom,vss)
rect metal1 [expr {$side_x - 0.5}] [expr {$vss_bottom - 0.5}] [expr {$side_x + 0.5}] [expr {$vss_top + 0.5}]
via via1 $side_x $vss_top 0.6
via via1 $side_x $vss_bottom 0.6
set riser_x [expr {$pnp_x + 0.7}]
rect metal1 [expr {$riser_x - 0.5}] [expr {$pnp_y + $pnp_span}] [expr {$riser_x + 0.5}] [expr {$vss_bottom + 0.5}]
via via1 $riser_x $vss_bottom 0.6

# na and e2 risers on metal3
foreach {net x y} [list na $q1_x $q1_y e2 $ring_left $ring_top] {
    set row $row_y(bottom,$net)
    rect metal3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$row + 0.6}]
    via via2 $x $y 0.8
    via metal2 $x $row 1.2
    via via2 $x $row 0.8
}

# ports
foreach {net side} {na bottom nb top sa top sb bottom vss bottom} {
    set y $row_y($side,$net)
    set positions [dict get [set ${side}_tracks] $net]
    set x $bar_x([lindex $positions 0])
    pin $net metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# The generated bars exist only in memory, so they are written beside the cell.
foreach child [cellname list children bgr_core] {
    if {[string match sky130_fd_pr__res_* $child]} {
        writeall force $child
    }
}
save bgr_core
quit -noprompt
