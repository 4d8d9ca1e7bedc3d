# bgr_core: 5 x 5 pnp array (Q1, eight Q2, sixteen dummies) below 21 interdigitated
# res_xhigh_po bars, with the two tap strings as one row of 32 short bars above them

# device sizes, from netlist/bgr_core.spice
set res_width 5.73        ;# every bar
set r1_length 173.8       ;# XR1
set bar_length 191.56     ;# XR2A1a .. XR2B2bc, three bars to a 574.67 um unit
set tap_length 0.77       ;# XRSA15 .. XRSA1 and XRSB15 .. XRSB1, the slope step
# The generator draws l = 0.5 as a 0.34 um body, which Magic's P+ poly.1a
# rejects, so 0.51 is the shortest clean bar (design note "Layout generator hazards").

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

# Place one straight bar with its lower left corner at x y and note its centre
# line and ends under the position's key.
proc bar {key name x y length} {
    global res_width bar_x bar_top bar_bottom
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_5p73 $name \
        w $res_width l $length nx 1 m 1 snake 0 guard 0
    select cell $name
    set extent [box values]
    set bar_x($key) [expr {$x + $res_width / 2.0}]
    set bar_bottom($key) [magic::i2u [lindex $extent 1]]
    set bar_top($key) [magic::i2u [lindex $extent 3]]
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
    bar $position $name [expr {$position * $bar_pitch}] [expr {($bar_length - $length) / 2.0}] $length
}
set bars_top $bar_top(0)
set bars_bottom $bar_bottom(0)

# track rows above and below the bars
# Each net gets its own metal2 row, reached by a metal1 stub from every bar end
# it joins. Rows are listed from the bars outward, vss last. A position tN is
# bar N of the tap row; side, east_a, east_b, west, q1 and e2 are points that a
# row only reaches (a riser or the pnp array), with no stub.
set top_tracks {
    r2a1_ab {1 12}
    ta15 {17 east_a}
    ta0 {4 t2}
    r2a2a_bc {7 19}
    r2a2b_ab {5 11}
    nb {2 10}
    r2b1_bc {13 15}
    r2b2a_ab {3 9}
    rb1 {6 18}
    r2b2b_bc {8 16}
    vss {0 14 20 t0 t31 side}
}
set bottom_tracks {
    r2a1_bc {12 17}
    r2a2a_ab {4 7}
    ra1 {5 19}
    r2a2b_bc {11 14}
    r2b1_ab {2 13}
    sb0 {3 west}
    sb15 {15 east_b}
    r2b2a_bc {9 18}
    r2b2b_ab {6 8}
    e2 {10 e2}
    na {1 q1}
    vss {0 16 20 side}
}

# tap row
# Above the top rows: two levels of joints, the row, two levels more. Bar k of
# the a string (XRSAk) is t(2k) and of the b string (XRSBk) t(2k-1), so each a
# bar has its b twin beside it, and t0 and t31 are dummies. The row is centred
# on R1 and sits half a pitch off the main bars, so no stub of one meets a stub
# of the other.
set outer_top [expr {$bars_top + 1.5 + ([llength $top_tracks] / 2 - 1) * $track_pitch}]
set taps_bottom [expr {$outer_top + 2 * $track_pitch + 1.5}]
set taps_left [expr {10 * $bar_pitch - 15.5 * $bar_pitch}]
for {set q 0} {$q <= 31} {incr q} {
    if {$q == 0 || $q == 31} {
        set name [expr {$q == 0 ? "tap_dummy_left" : "tap_dummy_right"}]
    } elseif {$q % 2 == 0} {
        set name XRSA[expr {$q / 2}]
    } else {
        set name XRSB[expr {($q + 1) / 2}]
    }
    bar t$q $name [expr {$taps_left + $q * $bar_pitch}] $taps_bottom $tap_length
}
set taps_top $bar_top(t0)
# The dummies are shorted by metal1 over the whole bar and tied to vss below.
foreach q {0 31} {
    rect metal1 [expr {$bar_x(t$q) - $res_width / 2 + 0.02}] [expr {$taps_bottom + 0.06}] \
        [expr {$bar_x(t$q) + $res_width / 2 - 0.02}] [expr {$taps_top - 0.06}]
}

# pnp array
# Five by five: Q1 in the middle under R1, the eight Q2 units around it, the
# sixteen dummies outside. The rings of neighbouring units overlap, so the
# collectors form one grid. Offsets below are the kit cell's own, from its
# lower left corner: emitter centre 3.35 (its metal1 1.825 to 4.875),
# collector ring 0.13 to 0.625 and base ring 0.945 to 1.305 in from each edge.
set pnp_n 5
set pnp_x [expr {$bar_x(10) - 2 * $pnp_pitch - 3.35}]
set pnp_span [expr {$pnp_n * $pnp_pitch}]
set lowest_row [expr {$bars_bottom - 1.5 - ([llength $bottom_tracks] / 2 - 1) * $track_pitch}]
set pnp_y [expr {$lowest_row - 3.0 - $pnp_span - 0.13}]
box [um $pnp_x] [um $pnp_y] [um $pnp_x] [um $pnp_y]
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 XQ nx $pnp_n ny $pnp_n

proc unit_centre {column row} {
    global pnp_x pnp_y pnp_pitch
    return [list [expr {$pnp_x + $column * $pnp_pitch + 3.35}] [expr {$pnp_y + $row * $pnp_pitch + 3.35}]]
}

# base and collector rings to vss
# Both rings are li only, so a metal1 strip with viali is laid over each
# column gap, and a bar over the outer collector at the top and bottom.
for {set gap 0} {$gap <= $pnp_n} {incr gap} {
    set x [expr {$pnp_x + $gap * $pnp_pitch}]
    set left [expr {$gap == 0 ? $x + 0.13 : $x - 1.045}]
    set right [expr {$gap == $pnp_n ? $x + 0.13 : $x + 1.305}]
    rect metal1 $left [expr {$pnp_y + 0.13}] $right [expr {$pnp_y + $pnp_span + 0.13}]
    set collector_left [expr {$gap == 0 ? $x + 0.2 : $x - 0.3}]
    set collector_right [expr {$gap == $pnp_n ? $x + 0.06 : $x + 0.55}]
    rect viali $collector_left [expr {$pnp_y + 0.2}] $collector_right [expr {$pnp_y + $pnp_span + 0.06}]
    for {set row 0} {$row < $pnp_n} {incr row} {
        set y [expr {$pnp_y + $row * $pnp_pitch}]
        if {$gap > 0} {
            rect viali [expr {$x - 1.0}] [expr {$y + 1.2}] [expr {$x - 0.75}] [expr {$y + 5.5}]
        }
        if {$gap < $pnp_n} {
            rect viali [expr {$x + 1.0}] [expr {$y + 1.2}] [expr {$x + 1.25}] [expr {$y + 5.5}]
        }
    }
}
foreach edge [list 0.13 [expr {$pnp_span - 0.365}]] {
    set y [expr {$pnp_y + $edge}]
    rect metal1 [expr {$pnp_x + 0.13}] $y [expr {$pnp_x + $pnp_span + 0.13}] [expr {$y + 0.495}]
    rect viali [expr {$pnp_x + 0.3}] [expr {$y + 0.07}] [expr {$pnp_x + $pnp_span - 0.04}] [expr {$y + 0.425}]
}

# dummy emitters to vss
# A metal1 bridge from each outer unit's emitter to the strip on its left.
for {set column 0} {$column < $pnp_n} {incr column} {
    for {set row 0} {$row < $pnp_n} {incr row} {
        if {$column % 4 != 0 && $row % 4 != 0} continue
        lassign [unit_centre $column $row] x y
        rect metal1 [expr {$x - 3.35 + 0.5}] [expr {$y - 0.5}] $x [expr {$y + 0.5}]
    }
}

# Q2 emitter strap
# A metal2 ring over the eight units around Q1, each joined by via1.
lassign [unit_centre 1 1] ring_left ring_bottom
lassign [unit_centre 3 3] ring_right ring_top
rect metal2 [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_right + 0.6}] [expr {$ring_bottom + 0.6}]
rect metal2 [expr {$ring_left - 0.6}] [expr {$ring_top - 0.6}] [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
rect metal2 [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_left + 0.6}] [expr {$ring_top + 0.6}]
rect metal2 [expr {$ring_right - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
foreach {column row} {1 1  2 1  3 1  1 2  3 2  1 3  2 3  3 3} {
    lassign [unit_centre $column $row] x y
    via via1 $x $y 1.0
}

# Q1 emitter up to metal3
lassign [unit_centre 2 2] q1_x q1_y
via via1 $q1_x $q1_y 1.0
via metal2 $q1_x $q1_y 1.2
via via2 $q1_x $q1_y 0.8

# points that rows reach: the vss line down the left side, the pnp risers,
# and the risers from the tap row's ends (east of its last dummy, west
# between its first dummy and t1)
set side_x -2.0
set bar_x(side) $side_x
set bar_x(q1) $q1_x
set bar_x(e2) $ring_left
set bar_x(east_a) [expr {$bar_x(t31) + $res_width / 2 + 1.9}]
set bar_x(east_b) [expr {$bar_x(east_a) + 2.5}]
set bar_x(west) [expr {$bar_x(t0) + $bar_pitch / 2}]

# One net's metal2 strap at height y: a metal1 stub from the nearer end of each
# bar it joins, a via1 on each, and the metal2 from the first to the last x.
proc strap {net positions y} {
    global bar_x bar_top bar_bottom track_width stub_width pin_at
    set xs {}
    foreach position $positions {
        set x $bar_x($position)
        lappend xs $x
        if {![info exists bar_top($position)]} {
            continue
        }
        if {$y > $bar_top($position)} {
            set start [expr {$bar_top($position) - 1.0}]
        } else {
            set start [expr {$bar_bottom($position) + 1.0}]
        }
        rect metal1 [expr {$x - $stub_width / 2}] [expr {min($start, $y)}] \
            [expr {$x + $stub_width / 2}] [expr {max($start, $y)}]
        via metal1 $x $y $stub_width
        via via1 $x $y 0.6
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - $track_width / 2}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $track_width / 2}]
    rect metal2 $left [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
    if {![info exists pin_at($net)]} {
        set pin_at($net) [list [lindex $xs 0] $y]
    }
}

proc track_row {tracks side} {
    global bars_top bars_bottom track_pitch row_y
    set index 0
    foreach {net positions} $tracks {
        if {$side eq "top"} {
            set y [expr {$bars_top + 1.5 + $index * $track_pitch}]
        } else {
            set y [expr {$bars_bottom - 1.5 - $index * $track_pitch}]
        }
        set row_y($side,$net) $y
        strap $net $positions $y
        incr index
    }
}
track_row $top_tracks top
track_row $bottom_tracks bottom

# tap joints
# Joint j joins bars j and j+1 of a string: odd joints above the tap row, even
# ones below, the a string on the level next to the bars and the b string one
# level out. The ends: ta0 is the main ta0 row's stub from t2, sb0 goes west
# and sb15 east to metal3 risers, ta15 east to a metal1 riser.
set tap_level(a,above) [expr {$taps_top + 1.5}]
set tap_level(b,above) [expr {$taps_top + 1.5 + $track_pitch}]
set tap_level(a,below) [expr {$taps_bottom - 1.5}]
set tap_level(b,below) [expr {$taps_bottom - 1.5 - $track_pitch}]
set tap_end(b,0) west
set tap_end(a,15) east_a
set tap_end(b,15) east_b
foreach {string shift} {a 0 b 1} {
    for {set joint 0} {$joint <= 15} {incr joint} {
        if {$string eq "a" && $joint == 0} {
            continue
        }
        set net [expr {$string eq "a" && $joint == 9 ? "sa" : "[string map {a ta b sb} $string]$joint"}]
        set positions {}
        if {$joint >= 1} {
            lappend positions t[expr {2 * $joint - $shift}]
        }
        if {$joint <= 14} {
            lappend positions t[expr {2 * $joint + 2 - $shift}]
        }
        if {[info exists tap_end($string,$joint)]} {
            lappend positions $tap_end($string,$joint)
        }
        strap $net $positions $tap_level($string,[expr {$joint % 2 ? "above" : "below"}])
    }
}

# A vertical line at x from one metal2 row to another: metal1 with via1, or
# metal3 with via2, at each end.
proc riser {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.6}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.6}]
    foreach y [list $y1 $y2] {
        if {$layer eq "metal1"} {
            via via1 $x $y 0.6
        } else {
            via metal2 $x $y 1.2
            via via2 $x $y 0.8
        }
    }
}

# vss line down the left side, top row to bottom row and on to the pnp grid
riser metal1 $side_x $row_y(top,vss) $row_y(bottom,vss) 1.0
set riser_x [expr {$pnp_x + 0.7}]
rect metal1 [expr {$riser_x - 0.5}] [expr {$pnp_y + $pnp_span}] [expr {$riser_x + 0.5}] [expr {$row_y(bottom,vss) + 0.5}]
via via1 $riser_x $row_y(bottom,vss) 0.6

# na and e2 on metal3 from the array, the tap row's ends to the main rows
# The sb risers are 2 um of metal3, about 5 Ohm each over the 225 um, so the
# b divider carries no more wire than about a fortieth of one tap bar.
riser metal3 $q1_x $q1_y $row_y(bottom,na) 1.2
riser metal3 $ring_left $ring_top $row_y(bottom,e2) 1.2
riser metal1 $bar_x(east_a) $tap_level(a,above) $row_y(top,ta15) 0.8
riser metal3 $bar_x(east_b) $tap_level(b,above) $row_y(bottom,sb15) 2.0
riser metal3 $bar_x(west) $tap_level(b,below) $row_y(bottom,sb0) 2.0

# ports, each on its net's first metal2 strap
set ports {na nb sa vss}
for {set joint 0} {$joint <= 15} {incr joint} {
    lappend ports sb$joint
}
foreach net $ports {
    lassign $pin_at($net) x y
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
