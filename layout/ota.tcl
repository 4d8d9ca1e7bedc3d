# ota: cross-coupled lvt pair, common-centroid load, interdigitated
# resistor bars and a MIM array on the output

# Device sizes, from netlist/ota.spice
set pair_w 15         ;# XMPA XMPB, w=60 as four fingers each
set pair_l 10
set tail_w 20         ;# XMPT
set tail_l 15
set load_w 6          ;# XMNA XMNB, w=12 as two fingers each
set load_l 20
set res_w 5.73        ;# every bar
set rd_bar 217.2      ;# XRDA1 XRDA2 XRDB1 XRDB2, one bar each
set rl_bar 106.425    ;# XRLA XRLB, l=212.85 as two bars each
set cc_w 26           ;# XCCa .. XCCh, one unit each
set cc_nx 2
set cc_ny 4

# placement
set well_gap 1.6      ;# between the n-wells of the pair fingers
set bar_pitch 6.21
set pitch 0.9         ;# metal3 tracks
set row_shift 2.5     ;# second row of each matched group, keeps the drops apart

cellname create ota
load ota
units internal
snap internal

# drawing helpers, all in um
proc um {v} {format %.3fum [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13}
proc via2 {x y} {square m2 $x $y 0.185; square m3 $x $y 0.2; square via2 $x $y 0.14}
proc via3 {x y} {square m3 $x $y 0.25; square m4 $x $y 0.25; square via3 $x $y 0.16}
proc via4 {x y} {square m4 $x $y 0.7; square m5 $x $y 0.8; square via4 $x $y 0.59}
proc m2v {x y1 y2} {rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}

# Place a kit device with the centre of its bounding box at cx cy.
proc place {name model cx cy params} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ([magic::i2u $x1] + [magic::i2u $x2]) / 2.0}]
    set dy [expr {$cy - ([magic::i2u $y1] + [magic::i2u $y2]) / 2.0}]
    if {$dx >= 0} {move e [um $dx]} else {move w [um [expr {-$dx}]]}
    if {$dy >= 0} {move n [um $dy]} else {move s [um [expr {-$dy}]]}
    select clear
}

# One-finger MOS centred on cx cy. Unflipped, the gate contact is on top and
# the ring has metal1 on the bottom side. Flipped, the other way round.
# The offsets are the generator's own for one-sided gates.
proc mos {name model cx cy w l flip} {
    global D
    set pfet [string match *pfet* $model]
    set p [list w $w l $l nf 1]
    if {$flip} {lappend p topc 0 botc 1 viagt 100} else {lappend p topc 1 botc 0 viagb 100}
    place $name $model $cx $cy $p
    set shift [expr {$pfet ? 0.18 : 0.155}]
    set gate [expr {$pfet ? 0.32 : 0.275}]
    set s [expr {$flip ? -1 : 1}]
    set D($name,cx) $cx
    set D($name,l) $l
    set D($name,sx) [expr {($l + 0.29) / 2.0}]
    set D($name,s) $s
    set D($name,ds) [expr {$cy - $s * ($w / 2.0 + $shift) + $s * 0.3}]
    set D($name,gy) [expr {$cy + $s * ($w / 2.0 - $shift + $gate)}]
    set D($name,ring) [expr {$cy - $s * ($w / 2.0 + $shift + 0.475)}]
    set D($name,strip_end) [expr {$cy - $s * ($w / 2.0 + $shift)}]
    set D($name,strip_far) [expr {$cy + $s * ($w / 2.0 - $shift)}]
}

# left (source) and right (drain) strips
proc left {n} {global D; expr {$D($n,cx) - $D($n,sx)}}
proc right {n} {global D; expr {$D($n,cx) + $D($n,sx)}}

# strip joined in metal1 to the metal1 side of its ring
proc tie {n x} {
    global D
    rect m1 [expr {$x - 0.115}] $D($n,ring) [expr {$x + 0.115}] [expr {$D($n,strip_end) + $D($n,s) * 0.2}]
}

# dummy: gate, both strips and ring on one net
proc short {n} {
    global D
    tie $n [left $n]
    tie $n [right $n]
    set x [left $n]
    rect m1 [expr {$x - 0.115}] [expr {$D($n,strip_far) - $D($n,s) * 0.1}] \
        [expr {$x + 0.25}] [expr {$D($n,gy) + $D($n,s) * 0.115}]
}

# metal1 across the gate contacts of a run of devices
proc gatebus {first last} {
    global D
    set half [expr {$D($first,l) / 2.0 - 0.02}]
    set y $D($first,gy)
    rect m1 [expr {$D($first,cx) - $half}] [expr {$y - 0.115}] [expr {$D($last,cx) + $half}] [expr {$y + 0.115}]
}

# Channels: metal3 tracks reached by metal2 drops from the devices. Each
# track is painted at the end across every x that was reached.
proc chan {ch top nets} {
    global T pitch
    set y $top
    foreach net $nets {
        set T($ch,$net) $y
        set y [expr {$y - $pitch}]
    }
    return [expr {$y + $pitch}]
}
proc reach {ch net x} {
    global X
    lappend X($ch,$net) $x
}
proc drop {ch net x y} {
    global T
    via1 $x $y
    m2v $x $y $T($ch,$net)
    via2 $x $T($ch,$net)
    reach $ch $net $x
}
proc tracks {} {
    global T X
    foreach key [array names X] {
        set xs $X($key)
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$T($key) - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$T($key) + 0.2}]
    }
}

# metal4 riser at x joining the tracks of net in every channel listed
proc riser {net x channels} {
    global T
    set ys {}
    foreach ch $channels {
        via3 $x $T($ch,$net)
        reach $ch $net $x
        lappend ys $T($ch,$net)
    }
    rect m4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
        [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

proc pin {net layer x y {index {}}} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    if {$index ne ""} {port make $index}
}

set pfet sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8_lvt

# risers left of everything, one x a net
set rise_x [dict create vss -1.5 out -3.0 da -4.5 tail -6.0 srca -7.5 srcb -9.0 dar -10.5 outr -12.0 \
    inn -13.5 inp -15.0]
set edge_x -16.5


# Input pair: two rows of four fingers between dummies, A B B A over
# B A A B. Every finger has its own n-well, its ring on vdd for body effect.
set pair_half [expr {$pair_w / 2.0 + 0.92}]
set pair_pitch [expr {$pair_l + 0.29 + 1.14 + 2 * 0.265 + $well_gap}]
set pair_x0 [expr {2.0 + ($pair_l + 0.29 + 1.14) / 2.0 + 0.265}]
set top_row {MPdummy MPA MPB MPB MPA MPdummy}
set bottom_row {MPdummy MPB MPA MPA MPB MPdummy}
set pair_nets {MPA {inp srca da} MPB {inn srcb out}}

chan PT [expr {$pair_half + 3.3}] {inp inn y}
set p1_y 0.0
set chM_top [expr {$p1_y - $pair_half - 1.0}]
set chM_low [chan PM $chM_top {da out srca srcb tail vdd}]
set p2_y [expr {$chM_low - 1.0 - $pair_half}]
set chB_low [chan PB [expr {$p2_y - $pair_half - 1.0}] {inp inn}]

foreach {row y flip shift ch_gate} [list $top_row $p1_y 0 0.0 PT $bottom_row $p2_y 1 $row_shift PB] {
    for {set k 0} {$k < 6} {incr k} {
        set unit [lindex $row $k]
        set name ${unit}_[expr {$flip ? "b" : "t"}]$k
        set x [expr {$pair_x0 + $k * $pair_pitch + $shift}]
        mos $name $pfet $x $y $pair_w $pair_l $flip
        if {[string match *dummy $unit]} {
            short $name
            drop PM vdd $x $D($name,ring)
            continue
        }
        lassign [dict get $pair_nets $unit] gate source drain
        drop PM vdd $x $D($name,ring)
        drop PM $source [left $name] $D($name,ds)
        drop PM $drain [right $name] $D($name,ds)
        drop $ch_gate $gate $x $D($name,gy)
    }
}

# tail beside the top row, in a well of its own, source on the ring
set tail_x [expr {$pair_x0 + 5 * $pair_pitch + $pair_l / 2.0 + 0.98 + $well_gap + $tail_l / 2.0 + 0.98}]
mos MPT $pfet $tail_x $p1_y $tail_w $tail_l 0
tie MPT [left MPT]
drop PM vdd $tail_x $D(MPT,ring)
drop PM tail [right MPT] $D(MPT,ds)
drop PT y $tail_x $D(MPT,gy)


# Resistors: the degeneration bars D A B B A D, then the load's bars
# D A B B A D to the right, tops level. The degeneration of each side is
# two bars in parallel, the load's two in series: its B bars are neighbours
# joined by a metal1 jumper, and its outer A bars meet on a track above.
set chRT_low [chan RT [expr {$chB_low - 1.6}] {vss tail la}]
set bar_top [expr {$chRT_low - 1.0}]
set chRB_low [chan RB [expr {$bar_top - $rd_bar - 6.16 - 2.0}] {srca srcb vss dar outr}]

proc bars {tag x0 length nets jumper} {
    global bar_pitch res_w bar_top
    set y [expr {$bar_top - $length / 2.0 - 2.08}]
    set pad [expr {$length / 2.0 + 1.0}]
    foreach {k top bottom} $nets {
        set x [expr {$x0 + $k * $bar_pitch}]
        set name [expr {$k == 0 || $k == 5 ? "${tag}dummy_$k" : "${tag}_$k"}]
        place $name sky130_fd_pr__res_xhigh_po_5p73 $x $y [list w $res_w l $length nx 1 m 1 snake 0 guard 0]
        if {$top ne "jumper"} {drop RT $top $x [expr {$y + $pad}]}
        if {$bottom ne "jumper"} {drop RB $bottom $x [expr {$y - $pad}]}
    }
    if {$jumper eq "none"} return
    set yj [expr {$jumper eq "top" ? $y + $pad : $y - $pad}]
    rect m1 [expr {$x0 + 2 * $bar_pitch - 2.845}] [expr {$yj - 1.02}] \
        [expr {$x0 + 3 * $bar_pitch + 2.845}] [expr {$yj + 1.02}]
}

set rd_x0 [expr {2.0 + $res_w / 2.0}]
bars RD $rd_x0 $rd_bar {0 vss vss 1 tail srca 2 tail srcb 3 tail srcb 4 tail srca 5 vss vss} none
set rl_x0 [expr {$rd_x0 + 5 * $bar_pitch + $res_w + 3.0}]
bars RL $rl_x0 $rl_bar {0 vss vss 1 la dar 2 jumper outr 3 jumper vss 4 la vss 5 vss vss} top


# Compensation: MIM units right of the bars. The generator joins each
# column. The bottom plates are bridged in metal3 across the columns, and
# the top plates meet on a metal5 strap over the middle row, since a metal4
# strap would short to the bottom plates' metal4 strips. The lowest row
# sits on the vss track of the bars.
set plate_x [expr {$cc_w / 2.0 + 0.93}]
set plate_y [expr {$cc_w / 2.0 + 0.2}]
set col_pitch [expr {$cc_w + 3.06}]
set row_pitch [expr {$cc_w + 1.6}]
set cc_x [expr {$rl_x0 + 5 * $bar_pitch + $res_w / 2.0 + 4.0 + $plate_x + ($cc_nx - 1) * $col_pitch / 2.0}]
set cc_y [expr {$T(RB,vss) + $plate_y - 2.2 + ($cc_ny - 1) * $row_pitch / 2.0}]
place CC sky130_fd_pr__cap_mim_m3_1 $cc_x $cc_y [list w $cc_w l $cc_w nx $cc_nx ny $cc_ny tconnect 1 bconnect 1]
proc unit_x {c} {global cc_x cc_nx col_pitch; expr {$cc_x + ($c - ($cc_nx - 1) / 2.0) * $col_pitch}}
proc unit_y {r} {global cc_y cc_ny row_pitch; expr {$cc_y + ($r - ($cc_ny - 1) / 2.0) * $row_pitch}}
set cc_top [expr {[unit_y [expr {$cc_ny - 1}]] + $plate_y + 0.6}]
set cc_bottom [expr {[unit_y 0] - $plate_y - 0.6}]
if {$cc_top > $chB_low - 3.0} {error "capacitor array too tall for the resistor band"}
for {set r 0} {$r < $cc_ny} {incr r} {
    for {set c 0} {$c < $cc_nx - 1} {incr c} {
        rect m3 [expr {[unit_x $c] + $plate_x - 0.13}] [expr {[unit_y $r] - 5.0}] \
            [expr {[unit_x [expr {$c + 1}]] - $plate_x + 0.13}] [expr {[unit_y $r] + 5.0}]
    }
}
set strap_y [unit_y [expr {$cc_ny / 2}]]
for {set c 0} {$c < $cc_nx} {incr c} {via4 [expr {[unit_x $c] - 0.73}] $strap_y}
set out_x [dict get $rise_x out]
via4 $out_x $strap_y
rect m5 [expr {$out_x - 0.8}] [expr {$strap_y - 1.0}] [expr {[unit_x [expr {$cc_nx - 1}]] + 1.0}] [expr {$strap_y + 1.0}]
reach RB vss [expr {[unit_x 0] - $plate_x + 1.4}]


# Load: D A B D over D B A D, two w=6 fingers a device, rings shared
# along a row and tied to vss. The generator stops each ring's metal1 short
# of the ring's end, so a strip along the row closes the gaps.
set load_half [expr {$load_w / 2.0 + 0.895}]
set load_pitch [expr {$load_l + 0.29 + 1.14}]
set load_x0 [expr {2.0 + $load_l / 2.0 + 0.98 + 0.5}]
set l1_y [expr {min($chRB_low, $cc_bottom) - 2.5 - $load_half}]
set chL_low [chan LM [expr {$l1_y - $load_half - 1.0}] {da dar out outr vss}]
set l2_y [expr {$chL_low - 1.0 - $load_half}]
set load_nets {MNA {dar da} MNB {outr out}}
set top_load {MNdummy MNA MNB MNdummy}
set bottom_load {MNdummy MNB MNA MNdummy}

foreach {row y flip shift} [list $top_load $l1_y 0 0.0 $bottom_load $l2_y 1 $row_shift] {
    set names {}
    for {set k 0} {$k < 4} {incr k} {
        set unit [lindex $row $k]
        set name ${unit}_[expr {$flip ? "b" : "t"}]$k
        set x [expr {$load_x0 + $k * $load_pitch + $shift}]
        mos $name $nfet $x $y $load_w $load_l $flip
        lappend names $name
        if {[string match *dummy $unit]} {
            short $name
            drop LM vss $x $D($name,ring)
            continue
        }
        lassign [dict get $load_nets $unit] source drain
        drop LM $source [left $name] $D($name,ds)
        drop LM $drain [right $name] $D($name,ds)
    }
    gatebus [lindex $names 1] [lindex $names 2]
    set first [lindex $names 0]
    set last [lindex $names end]
    set y $D($first,ring)
    rect m1 [expr {$D($first,cx) - $load_pitch / 2.0 + 0.02}] [expr {$y - 0.115}] \
        [expr {$D($last,cx) + $load_pitch / 2.0 - 0.02}] [expr {$y + 0.115}]
    set name [lindex $names 1]
    drop LM da [expr {$D($name,cx) + 2.0}] $D($name,gy)
}


# Start-up and power-down switches
set last [lindex $names end]
set ring_y $D($last,ring)
set sw_x [expr {$D($last,cx) + $load_pitch / 2.0 + 2.5}]
foreach {name w} {MTIE 1 MOFF 0.42} {
    mos $name sky130_fd_pr__nfet_01v8 $sw_x [expr {$ring_y - $w / 2.0 - 0.63}] $w 0.5 1
    set sw_x [expr {$sw_x + 3.0}]
}
# The load row's ring strip is carried on over both rings, which puts them
# and the source of MOFF on vss.
rect m1 [expr {$D($last,cx) + $load_pitch / 2.0 - 0.02}] [expr {$ring_y - 0.115}] \
    [expr {$D(MOFF,cx) + 0.5}] [expr {$ring_y + 0.115}]
chan SW [expr {$l2_y - $load_half - 1.0}] {start enb}
# The strips are reached next to the ring, because MOFF's is too short to
# keep the usual via clear of its gate via.
set y [expr {$D(MOFF,strip_end) - 0.15}]
drop LM da [left MTIE] $y
drop LM out [right MTIE] $y
drop SW start $D(MTIE,cx) $D(MTIE,gy)
tie MOFF [left MOFF]
drop LM out [right MOFF] $y
drop SW enb $D(MOFF,cx) $D(MOFF,gy)
foreach net {start enb} {reach SW $net [expr {$D(MOFF,cx) + 2.0}]}


# Risers, then every track
riser inp [dict get $rise_x inp] {PT PB}
riser inn [dict get $rise_x inn] {PT PB}
riser srcb [dict get $rise_x srcb] {PM RB}
riser srca [dict get $rise_x srca] {PM RB}
riser tail [dict get $rise_x tail] {PM RT}
riser da [dict get $rise_x da] {PM LM}
riser out [dict get $rise_x out] {PM LM}
riser dar [dict get $rise_x dar] {RB LM}
riser outr [dict get $rise_x outr] {RB LM}
riser vss [dict get $rise_x vss] {RT RB LM}
reach PM vdd $edge_x
reach PT y $edge_x
tracks

# Ports, and names for the inner nets
pin vdd metal3 [expr {$edge_x + 0.1}] $T(PM,vdd) 1
pin vss metal4 [dict get $rise_x vss] [expr {$T(RB,vss) - 2.0}] 2
pin y metal3 [expr {$edge_x + 0.1}] $T(PT,y) 3
pin inp metal4 [dict get $rise_x inp] [expr {$T(PB,inp) + 2.0}] 4
pin inn metal4 [dict get $rise_x inn] [expr {$T(PB,inp) + 2.0}] 5
pin out metal4 $out_x [expr {$T(LM,out) + 2.0}] 6
pin start metal3 [expr {$D(MOFF,cx) + 1.9}] $T(SW,start) 7
pin enb metal3 [expr {$D(MOFF,cx) + 1.9}] $T(SW,enb) 8
foreach {ch net} {PM da PM tail PM srca PM srcb LM dar LM outr} {
    pin $net metal3 [expr {[tcl::mathfunc::max {*}$X($ch,$net)] - 0.1}] $T($ch,$net)
}

select top cell
writeall force ota {*}[cellname list children ota]
quit -noprompt
