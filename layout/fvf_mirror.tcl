# fvf_mirror: PMOS FVF current mirror with super-cascode outputs

# Device sizes, from netlist/fvf_mirror.spice
set bank_w 10        ;# XM1 XMP1 XMP2 XMPVa XMPVb XMPI XMPX XMPB, w=20 as two fingers
set bank_l 15
set casc_w 10        ;# XMC1 XMC2 XMCVa XMCVb XMCI, w=20 as nf=2
set casc_l 1
set copy_w 10        ;# XMXC XMBC, w=40 as nf=4
set copy_l 0.5
set mf_w 4           ;# XMF
set mf_l 1
set mnin_w 18        ;# XMNIN
set mnin_l 20
set mnc_w 12         ;# XMNC, w=48 as nf=4
set mnc_l 4
set mib_w 2          ;# XMIB XMIBC
set mib_l 4
set nbias_w 8        ;# XMR XMRC XMD XMX XMXN
set nbias_l 4
set pair_w 4         ;# stage XMA XMB
set pair_l 2
set load_w 4         ;# stage XML1 XML2, and XMP (w=8) as nf=2
set load_l 2
set sink_w 4         ;# stage XMT XMTC XMS XMSC
set sink_l 4
set rz_bar 10        ;# stage XRZ, l=30 as three bars
set rz_bars 3
set cx_w 16          ;# stage XCX
set cvx_w 22         ;# XCVX
set rx_bar 41.61     ;# XRX, l=416.1 as ten bars
set rx_bars 10
set rb_bar 35.45     ;# XRB, l=283.6 as eight bars
set rb_bars 8
set rlin_bar 70.95   ;# XRLIN, l=141.9 as two bars
set rlin_bars 2
set sw_l 0.5         ;# XSWY (w=1) and the other switches (w=0.42)
set swy_w 1
set sw_w 0.42

# start from an empty cell even if an old fvf_mirror.mag is on the path
cellname create fvf_mirror
load fvf_mirror
units internal
snap internal

# drawing helpers, all in um
proc gr {v} {expr {round($v * 200.0) / 200.0}}
proc um {v} {return "[gr $v]um"}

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
proc vstack {x y} {via1 $x $y; via2 $x $y; via3 $x $y}
proc m2v {x y1 y2} {rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}
proc m3v {x y1 y2} {rect m3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2}
proc m4v {x y1 y2} {rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2}
proc m4h {y x1 x2} {rect m4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]}

proc shift {name dx dy} {
    select cell $name
    if {$dx >= 0} {move e [um $dx]} else {move w [um [expr {-$dx}]]}
    if {$dy >= 0} {move n [um $dy]} else {move s [um [expr {-$dy}]]}
}

# Place a kit device with the centre of its bounding box (guard ring) at cx cy.
proc place {name model cx cy params} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set x0 [expr {([magic::i2u $x1] + [magic::i2u $x2]) / 2.0}]
    set y0 [expr {([magic::i2u $y1] + [magic::i2u $y2]) / 2.0}]
    shift $name [expr {$cx - $x0}] [expr {$cy - $y0}]
}

# MOS with its guard ring centred on cx cy. gate is top, bot or both (poly
# contact rows). A one-sided device sits off the ring centre by half the
# contact row, which the getters below account for. flip mirrors it so that
# the drain is on the right.
proc mos {name model cx cy w l nf gate {flip 0} {extra {}}} {
    global D
    set pfet [string match *pfet* $model]
    set p [list w $w l $l nf $nf]
    switch $gate {
        top  {lappend p topc 1 botc 0}
        bot  {lappend p topc 0 botc 1}
        both {lappend p topc 1 botc 1}
    }
    # 0.325 rather than the kit's 0.32 keeps a one-sided pfet on the 5 nm grid
    if {$pfet} {lappend p gate_to_polycont 0.325; set gtp 0.325} else {set gtp 0.275}
    place $name $model $cx $cy [concat $p $extra]
    if {$flip} {select cell $name; sideways}
    select clear
    set D($name,cx) $cx
    set D($name,cy) $cy
    set D($name,hw) [expr {$w / 2.0}]
    set D($name,l) $l
    set D($name,nf) $nf
    set D($name,gate) $gate
    set D($name,gtp) $gtp
    set D($name,pitch) [expr {$l + 0.29}]
    set D($name,s) [expr {$flip ? -1 : 1}]
    set D($name,rx) [expr {($nf * ($l + 0.29) + 1.14) / 2.0}]
    switch $gate {
        top  {set D($name,dy) [expr {-($gtp + 0.035) / 2.0}]; set D($name,ry) [expr {$w / 2.0 + ($gtp + 0.985) / 2.0}]}
        bot  {set D($name,dy) [expr {($gtp + 0.035) / 2.0}]; set D($name,ry) [expr {$w / 2.0 + ($gtp + 0.985) / 2.0}]}
        both {set D($name,dy) 0.0; set D($name,ry) [expr {$w / 2.0 + $gtp + 0.51}]}
    }
}

# strip j (0..nf, even = drain), finger k, channel centre, gate contact row
proc sx {n j} {global D; expr {$D($n,cx) + $D($n,s) * ($j - $D($n,nf) / 2.0) * $D($n,pitch)}}
proc gx {n k} {global D; expr {$D($n,cx) + $D($n,s) * ($k + 0.5 - $D($n,nf) / 2.0) * $D($n,pitch)}}
proc yc {n} {global D; expr {$D($n,cy) + $D($n,dy)}}
proc dtop {n} {global D; expr {[yc $n] + $D($n,hw)}}
proc dbot {n} {global D; expr {[yc $n] - $D($n,hw)}}
proc gy {n} {
    global D
    if {$D($n,gate) eq "bot"} {return [expr {[dbot $n] - $D($n,gtp)}]}
    return [expr {[dtop $n] + $D($n,gtp)}]
}
proc rtop {n} {global D; expr {$D($n,cy) + $D($n,ry)}}
proc rbot {n} {global D; expr {$D($n,cy) - $D($n,ry)}}
proc rleft {n} {global D; expr {$D($n,cx) - $D($n,rx)}}
proc rright {n} {global D; expr {$D($n,cx) + $D($n,rx)}}

# strip j joined in metal1 to the top or bottom side of its guard ring
proc tie {n j side} {
    set x [sx $n $j]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.115}] [expr {[dtop $n] - 0.2}] [expr {$x + 0.115}] [rtop $n]
    } else {
        rect m1 [expr {$x - 0.115}] [rbot $n] [expr {$x + 0.115}] [expr {[dbot $n] + 0.2}]
    }
}

# metal1 across the gate contacts of every finger
proc gatestrap {n {x1 {}} {x2 {}}} {
    global D
    set half [expr {$D($n,l) / 2.0 - 0.02}]
    set xs [list [expr {[gx $n 0] - $half}] [expr {[gx $n 0] + $half}] \
                [expr {[gx $n [expr {$D($n,nf) - 1}]] - $half}] [expr {[gx $n [expr {$D($n,nf) - 1}]] + $half}]]
    if {$x1 ne ""} {lappend xs $x1}
    if {$x2 ne ""} {lappend xs $x2}
    set y [gy $n]
    rect m1 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.115}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.115}]
}

# half the ring width of a device with nf fingers of length l
proc mosrx {l nf} {expr {($nf * ($l + 0.29) + 1.14) / 2.0}}

# strips of one kind, drains (0) or sources (1), and metal2 across them
proc strips {n parity} {
    global D
    set xs {}
    for {set j $parity} {$j <= $D($n,nf)} {incr j 2} {lappend xs [sx $n $j]}
    return $xs
}
proc join_m2 {y xs} {
    foreach x $xs {via1 $x $y}
    rect m2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.15}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.15}]
}

# metal1 between two strips of neighbouring devices, over the shared ring
proc jumper {a ja b jb} {
    set y1 [expr {max([dbot $a], [dbot $b]) + 0.3}]
    set y2 [expr {min([dtop $a], [dtop $b]) - 0.3}]
    rect m1 [expr {[sx $a $ja] - 0.115}] $y1 [expr {[sx $b $jb] + 0.115}] $y2
}

# Routing channels: metal3 tracks, each joined to its terminals by a metal2
# drop. A track is painted at the end across every x that was tapped.
set pitch 0.9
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

# Each channel has an upper band, reached only from the row above, and a
# lower band, reached only from the row below, so that straps of different
# nets never share an x. A net in both bands is joined once at a clear x.
proc link {upper lower net x} {
    global T
    m2v $x $T($upper,$net) $T($lower,$net)
    via2 $x $T($upper,$net)
    via2 $x $T($lower,$net)
    reach $upper $net $x
    reach $lower $net $x
}

# terminals of row 2 to channel A above or channel B below
proc sd_up {n j net} {drop A2 $net [sx $n $j] [expr {[dtop $n] - 0.6}]}
proc sd_down {n j net} {drop B1 $net [sx $n $j] [expr {[dbot $n] + 0.6}]}
proc ring_up {n x net} {drop A2 $net $x [rtop $n]}

proc pin {net layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
}

# Resistor bars: centre of bar k, and the centre of its top or bottom contact
proc res {name model cx cy w bar nx} {
    global R
    place $name $model $cx $cy [list l $bar nx $nx snake 0 viagt 90]
    select clear
    set R($name,cx) $cx
    set R($name,cy) $cy
    set R($name,w) $w
    set R($name,nx) $nx
    set R($name,pad) [expr {($bar - 0.16) / 2.0 + 1.08}]
    set R($name,ring) [expr {($bar - 0.16) / 2.0 + 2.725}]
}
proc bx {n k} {global R; expr {$R($n,cx) + ($k - ($R($n,nx) - 1) / 2.0) * ($R($n,w) + 0.48)}}
proc by {n side} {global R; expr {$R($n,cy) + ($side eq "top" ? 1 : -1) * $R($n,pad)}}
proc rring {n} {global R; expr {$R($n,cy) + $R($n,ring)}}

# Join the bars in series with metal1, leaving the two ends on side.
proc series {n side} {
    global R
    set other [expr {$side eq "top" ? "bot" : "top"}]
    set half [expr {$R($n,w) / 2.0 - 0.1}]
    for {set k 0} {$k < $R($n,nx) - 1} {incr k} {
        set s [expr {$k % 2 == 0 ? $other : $side}]
        set y [by $n $s]
        rect m1 [expr {[bx $n $k] - $half}] [expr {$y - 0.6}] [expr {[bx $n [expr {$k + 1}]] + $half}] [expr {$y + 0.6}]
    }
}

# MIM capacitor, mirrored so that the top plate is reached from the right
proc cap {name cx cy w} {
    place $name sky130_fd_pr__cap_mim_m3_1 $cx $cy [list w $w l $w]
    select cell $name
    sideways
    select clear
}


# Bank: sixteen fingers in the order A B C D E F G H H G F E D C B A between
# two dummies, sources up to the supply rail, gates on the line y at the bottom
set units {MPB MPX MPVa MPI MP1 M1 MP2 MPVb}
set drains {db dx dv di d1 x d2 dv}
set bank_pitch [expr {2 * [mosrx $bank_l 1]}]
set bank_x0 12.0
set bank_y 0.0
set bank {}
for {set p 0} {$p < 18} {incr p} {
    set x [expr {$bank_x0 + $p * $bank_pitch}]
    if {$p == 0 || $p == 17} {
        set name [expr {$p == 0 ? "MPdummy_l" : "MPdummy_r"}]
        mos $name sky130_fd_pr__pfet_01v8_lvt $x $bank_y $bank_w $bank_l 1 bot 0 {viagt 90 viagb 90}
        tie $name 0 top
        tie $name 1 top
        rect m1 [expr {$x - 1}] [expr {[rbot $name] - 0.1}] [expr {$x + 1}] [expr {[gy $name] + 0.1}]
        continue
    }
    set k [expr {$p <= 8 ? $p - 1 : 16 - $p}]
    set name "[lindex $units $k]_[expr {$p <= 8 ? "l" : "r"}]"
    mos $name sky130_fd_pr__pfet_01v8_lvt $x $bank_y $bank_w $bank_l 1 bot 0 {viagt 90}
    tie $name 1 top
    lappend bank [list $name [lindex $drains $k]]
}
set first [lindex $bank 0 0]
set last [lindex $bank end 0]
set rail_y [rtop MPdummy_l]
rect m1 0.8 [expr {$rail_y - 0.115}] [expr {[rright MPdummy_r] + 0.1}] [expr {$rail_y + 0.5}]
set y_line [gy $first]
rect m1 [expr {[gx $first 0] - $bank_l / 2.0 + 0.02}] [expr {$y_line - 0.2}] \
    [expr {[gx $last 0] + $bank_l / 2.0 - 0.02}] [expr {$y_line + 0.115}]

# Channel A: bank drains and the gate line above, row 2 below
set chA_top [expr {[rbot MPdummy_l] - 1.3}]
set a_nets {y db dx dv di d1 x d2}
set chA_mid [chan A1 $chA_top $a_nets]
set chA_bot [chan A2 [expr {$chA_mid - $pitch}] [concat vdd vss $a_nets]]
foreach unit $bank {
    lassign $unit name net
    drop A1 $net [sx $name 0] [expr {[dbot $name] + 0.6}]
}
drop A1 y [expr {[sx $first 0] + 0.9}] $y_line
set x 4.6
foreach net $a_nets {
    link A1 A2 $net $x
    set x [expr {$x + 0.7}]
}
set row2_x0 [expr {$x + 0.6}]


# Row 2: the follower bias and the input on the left, the follower, the
# cascodes between the two bias copies under the middle of the bank, and the
# nfet bias on the right
set row2_half [expr {max($mnin_w / 2.0 + 0.63, $mnc_w / 2.0 + 0.63, $casc_w / 2.0 + 0.92)}]
set row2_y [expr {$chA_bot - 0.6 - $row2_half}]

# Channel B: ports and shared nets of row 2 above, shared nets, stage
# outputs and supplies of the stages and resistors below
set b_nets {nd nbias ncas vx x d1 d2 dv di ninr}
set chB_top [expr {$row2_y - $row2_half - 0.9}]
# en and enb run above ctl, in the margin that MNIN leaves under the smaller
# devices right of it, so that nothing below row 2 moves.
chan B1 [expr {$chB_top + 2 * $pitch}] {en enb}
set chB_mid [chan B1 $chB_top [concat ctl ing c1g c2g cvg cig na nb top iref $b_nets]]
set chB_bot [chan B2 [expr {$chB_mid - $pitch}] [concat $b_nets ino c1o c2o cvo cio vdd vss]]

# follower bias IB1: cascode MIBC beside MIB, yc joined across the shared ring
set x [expr {$row2_x0 + [mosrx $mib_l 1]}]
mos MIBC sky130_fd_pr__nfet_01v8 $x $row2_y $mib_w $mib_l 1 bot 0 {viagt 90}
mos MIB sky130_fd_pr__nfet_01v8 [expr {$x + 2 * [mosrx $mib_l 1]}] $row2_y $mib_w $mib_l 1 bot 0 {viagt 90}
jumper MIBC 1 MIB 0
tie MIB 1 top
sd_up MIBC 0 y
ring_up MIB [sx MIB 1] vss
drop B1 ncas [gx MIBC 0] [gy MIBC]
drop B1 nbias [gx MIB 0] [gy MIB]

# input MNIN, mirrored so that its drain faces the sources of its cascode
# MNC; nin is joined in metal2 below the drain vias of MNC
set x [expr {[rright MIB] + 1.0 + [mosrx $mnin_l 1]}]
mos MNIN sky130_fd_pr__nfet_01v8_lvt $x $row2_y $mnin_w $mnin_l 1 bot 1 {viagt 90}
mos MNC sky130_fd_pr__nfet_01v8_lvt [expr {[rright MNIN] + 2.0 + [mosrx $mnc_l 4]}] $row2_y \
    $mnc_w $mnc_l 4 bot 0 {viagt 90}
ring_up MNIN [gx MNIN 0] vss
ring_up MNC [gx MNC 0] vss
gatestrap MNIN
drop B1 ctl [gx MNIN 0] [gy MNIN]
sd_down MNIN 1 ninr
foreach j {0 2 4} {sd_up MNC $j x}
join_m2 [expr {max([dbot MNIN], [dbot MNC]) + 0.6}] [concat [strips MNIN 0] [strips MNC 1]]
gatestrap MNC
drop B1 ncas [gx MNC 0] [gy MNC]

# follower MF
set x [expr {[rright MNC] + 1.5 + [mosrx $mf_l 1]}]
mos MF sky130_fd_pr__pfet_01v8_lvt $x $row2_y $mf_w $mf_l 1 bot 0 {viagt 90}
sd_up MF 0 y
sd_up MF 1 x
sd_down MF 1 x
ring_up MF [gx MF 0] vdd
drop B1 ing [gx MF 0] [gy MF]

# bias copy MXC, cascodes, bias copy MBC; the copies sit in their own wells
# with body and source joined at the bottom of the ring
proc copyfet {name x drain source} {
    global copy_w copy_l row2_y
    mos $name sky130_fd_pr__pfet_01v8_lvt $x $row2_y $copy_w $copy_l 4 top 0 {viagb 90}
    foreach j {1 3} {tie $name $j bot; sd_up $name $j $source}
    foreach j {0 2 4} {sd_down $name $j $drain}
}
set casc {MC1 d1 na c1g MC2 d2 nb c2g MCVa dv top cvg MCVb dv top cvg MCI di iref cig}
set group [expr {4 * [mosrx $copy_l 4] + 3.6 + 10 * [mosrx $casc_l 2]}]
set middle [expr {([rleft MPdummy_l] + [rright MPdummy_r]) / 2.0}]
set x [expr {max($middle - $group / 2.0, [rright MF] + 2.0) + [mosrx $copy_l 4]}]
copyfet MXC $x nbias dx
gatestrap MXC [expr {[rleft MXC] - 1.0}]
drop A2 y [expr {[rleft MXC] - 0.95}] [gy MXC]

set x [expr {[rright MXC] + 1.8 + [mosrx $casc_l 2]}]
foreach {name source drain gate} $casc {
    mos $name sky130_fd_pr__pfet_01v8_lvt $x $row2_y $casc_w $casc_l 2 bot 0 {viagt 90}
    sd_up $name 1 $source
    sd_down $name 1 $source
    sd_down $name 0 $drain
    sd_down $name 2 $drain
    gatestrap $name
    drop B1 $gate [gx $name 0] [gy $name]
    set x [expr {$x + 2 * [mosrx $casc_l 2]}]
}
rect m1 [expr {[rleft MC1] - 0.1}] [expr {[rtop MC1] - 0.115}] [expr {[rright MCI] + 0.1}] [expr {[rtop MC1] + 0.3}]
ring_up MC2 [rright MC2] vdd

copyfet MBC [expr {[rright MCI] + 1.8 + [mosrx $copy_l 4]}] ncas db
gatestrap MBC {} [expr {[rright MBC] + 1.0}]
drop A2 y [expr {[rright MBC] + 0.95}] [gy MBC]

# nfet bias chain: MRC MR | MXN MX | MD, shared rings
set x [expr {[rright MBC] + 2.0 + [mosrx $nbias_l 1]}]
foreach name {MRC MR MXN MX MD} {
    mos $name sky130_fd_pr__nfet_01v8 $x $row2_y $nbias_w $nbias_l 1 bot 0 {viagt 90}
    set x [expr {$x + 2 * [mosrx $nbias_l 1]}]
}
rect m1 [expr {[rleft MRC] - 0.1}] [expr {[rtop MRC] - 0.115}] [expr {[rright MD] + 0.1}] [expr {[rtop MRC] + 0.3}]
jumper MRC 1 MR 0
jumper MXN 1 MX 0
foreach name {MR MX MD} {tie $name 1 top}
ring_up MR [sx MR 1] vss
sd_down MRC 0 nbias
sd_down MXN 0 vx
sd_down MD 0 nd
foreach {name net} {MRC ncas MR nbias MXN ncas MX nbias MD nd} {
    drop B1 $net [gx $name 0] [gy $name]
}

# Power-down switches in the gap right of MF: the pfets in one ring apart
# from SWY, then the nfets in one ring. Each gate via sits 0.25 um right of
# and 0.1 um below its gate contact, so that it clears the drain's metal2 and
# the source strip.
set x [expr {[rright MF] + 2.0 + [mosrx $sw_l 1]}]
mos SWY sky130_fd_pr__pfet_01v8 $x $row2_y $swy_w $sw_l 1 bot 0 {viagt 90}
tie SWY 1 top
ring_up SWY [sx SWY 1] vdd
drop A2 y [sx SWY 0] [yc SWY]
drop B1 en [gx SWY 0] [gy SWY]

set x [expr {[rright SWY] + 1.8 + [mosrx $sw_l 1]}]
foreach {name net model gate} {SWG ing pfet en SW1 c1g pfet en SW2 c2g pfet en SWV cvg pfet en SWI cig pfet en
                               SWB nbias nfet enb SWC ncas nfet enb SWD di nfet enb} {
    if {$name eq "SWB"} {set x [expr {$x + 2.0}]}
    mos $name sky130_fd_pr__${model}_01v8 $x $row2_y $sw_w $sw_l 1 bot 0 {viagt 90}
    tie $name 1 top
    gatestrap $name
    drop B1 $net [sx $name 0] [yc $name]
    drop B1 $gate [expr {[gx $name 0] + 0.25}] [expr {[gy $name] - 0.1}]
    set x [expr {$x + 2 * [mosrx $sw_l 1]}]
}
ring_up SWG [sx SWG 1] vdd
ring_up SWB [sx SWB 1] vss


# Gain stages. Top row nfets MT MTC MA MB MSC MS, then the pfet loads ML1 ML2
# and the inverting MP, with RZ and CX below. da, db and out run in a local
# channel between the two rows. Each row sits on its bottom rail, and
# neighbours of one width share a ring.
set n_rail [expr {$chB_bot - 1.0 - max($pair_w, $sink_w) - 1.26}]
set p_rail [expr {$n_rail - 3.9 - $load_w - 1.31}]
set rz_half [expr {($rz_bar - 0.16) / 2.0 + 2.725}]
set cap_y [expr {$p_rail - 1.5 - max($cx_w / 2.0 + 0.2, $rz_half)}]

proc stage {tag sx sense out} {
    global D T n_rail p_rail cap_y sink_w sink_l pair_w pair_l load_w load_l
    global rz_bar rz_bars cx_w
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_lvt
    chan S$tag [expr {$n_rail - 1.0}] {da db out}

    set x $sx
    set last_w {}
    foreach {name w l flip} [list MT $sink_w $sink_l 1 MTC $sink_w $sink_l 1 MA $pair_w $pair_l 1 \
                                 MB $pair_w $pair_l 0 MSC $sink_w $sink_l 0 MS $sink_w $sink_l 0] {
        if {$last_w ne "" && $w != $last_w} {set x [expr {$x + 0.6}]}
        set last_w $w
        set rx [mosrx $l 1]
        mos ${name}_$tag $nfet [expr {$x + $rx}] [expr {$n_rail + $w / 2.0 + 0.63}] $w $l 1 top $flip {viagb 90}
        set x [expr {$x + 2 * $rx}]
    }
    jumper MT_$tag 0 MTC_$tag 1
    jumper MTC_$tag 0 MA_$tag 1
    jumper MSC_$tag 1 MS_$tag 0
    tie MT_$tag 1 bot
    tie MS_$tag 1 bot
    join_m2 [expr {min([dtop MA_$tag], [dtop MB_$tag]) - 1.0}] [list [sx MA_$tag 1] [sx MB_$tag 1]]
    foreach {name net} [list MT nbias MTC ncas MA $sense MB vx MSC ncas MS nbias] {
        drop B2 $net [gx ${name}_$tag 0] [gy ${name}_$tag]
    }
    drop S$tag da [sx MA_$tag 0] [expr {[dbot MA_$tag] + 0.6}]
    drop S$tag db [sx MB_$tag 0] [expr {[dbot MB_$tag] + 0.6}]
    set x [sx MSC_$tag 0]
    via1 $x [yc MSC_$tag]
    m2v $x $T(S$tag,out) $T(B2,$out)
    via2 $x $T(S$tag,out)
    via2 $x $T(B2,$out)
    reach S$tag out $x
    reach B2 $out $x

    set x [expr {$sx + 1.0}]
    foreach {name nf} {ML1 1 ML2 1 MP 2} {
        set rx [mosrx $load_l $nf]
        mos ${name}_$tag $pfet [expr {$x + $rx}] [expr {$p_rail + $load_w / 2.0 + 0.655}] $load_w $load_l $nf top 0 {viagb 90}
        set x [expr {$x + 2 * $rx}]
    }
    foreach name {ML1 ML2 MP} {tie ${name}_$tag 1 bot}
    gatestrap ML1_$tag {} [expr {[gx ML2_$tag 0] + $load_l / 2.0 - 0.02}]
    gatestrap MP_$tag
    drop S$tag da [sx ML1_$tag 0] [expr {[dtop ML1_$tag] - 0.5}]
    drop S$tag da [gx ML1_$tag 0] [gy ML1_$tag]
    drop S$tag db [sx ML2_$tag 0] [expr {[dtop ML2_$tag] - 0.5}]
    drop S$tag db [gx MP_$tag 0] [gy MP_$tag]
    drop S$tag out [sx MP_$tag 0] [expr {[dtop MP_$tag] - 0.5}]
    drop S$tag out [sx MP_$tag 2] [expr {[dtop MP_$tag] - 0.5}]

    # CX, top plate cz from the first bar of RZ, bottom plate on out.
    # RZ keeps 1.34 um of the capacitor and puts its db strap right of the
    # out strap of MSC and of the pfet row.
    set cap_x [expr {$sx + 1.0 + $cx_w / 2.0 + 0.93}]
    cap CX_$tag $cap_x $cap_y $cx_w
    set spread [expr {($rz_bars - 1) * 1.17}]
    set rz_x [expr {max($cap_x + $cx_w / 2.0 + 0.73 + 1.34 + 0.35, \
                        max([sx MSC_$tag 0], [rright MP_$tag]) + 0.8 - $spread) + $spread / 2.0}]
    res RZ_$tag sky130_fd_pr__res_xhigh_po_0p69 $rz_x $cap_y 0.69 $rz_bar $rz_bars
    series RZ_$tag bot
    set x [bx RZ_$tag 0]
    set y [by RZ_$tag bot]
    vstack $x $y
    m4h $y [expr {$cap_x + $cx_w / 2.0 - 1.0}] $x
    drop S$tag db [bx RZ_$tag [expr {$rz_bars - 1}]] [by RZ_$tag top]
    set x [expr {$cap_x + 3.0}]
    rect m3 [expr {$x - 0.3}] [expr {$cap_y + $cx_w / 2.0}] [expr {$x + 0.3}] $T(S$tag,out)
    reach S$tag out $x
    return [expr {max([rright MS_$tag], $rz_x + $spread / 2.0 + 0.91, $cap_x + $cx_w / 2.0 + 0.93)}]
}

set x 6.0
foreach {tag sense out} {S x ino H1 d1 c1o H2 d2 c2o HV dv cvo HI di cio} {
    set stage_end [stage $tag $x $sense $out]
    set x [expr {$stage_end + 2.4}]
}
rect m1 3.0 [expr {$n_rail - 0.4}] [expr {$stage_end + 0.1}] [expr {$n_rail + 0.115}]
rect m1 0.8 [expr {$p_rail - 0.4}] [rright MP_HI] [expr {$p_rail + 0.115}]


# Rb, Rx and Rlin as straight bars in series, Cvx over Rx
set rb_half [expr {($rb_bars * 5.73 + ($rb_bars - 1) * 0.48) / 2.0 + 0.565}]
set rx_half [expr {($rx_bars * 5.73 + ($rx_bars - 1) * 0.48) / 2.0 + 0.565}]
set rlin_half [expr {($rlin_bars * 5.73 + ($rlin_bars - 1) * 0.48) / 2.0 + 0.565}]
set res_top [expr {$chB_bot - 0.9}]
set rb_x [expr {$stage_end + 3.0 + $rb_half}]
set rx_x [expr {$rb_x + $rb_half + 1.5 + $rx_half}]
set rlin_x [expr {$rx_x + $rx_half + 1.5 + $rlin_half}]
res RB sky130_fd_pr__res_xhigh_po_5p73 $rb_x [expr {$res_top - ($rb_bar - 0.16) / 2.0 - 2.725}] 5.73 $rb_bar $rb_bars
res RX sky130_fd_pr__res_xhigh_po_5p73 $rx_x [expr {$res_top - ($rx_bar - 0.16) / 2.0 - 2.725}] 5.73 $rx_bar $rx_bars
res RLIN sky130_fd_pr__res_xhigh_po_5p73 $rlin_x [expr {$res_top - ($rlin_bar - 0.16) / 2.0 - 2.725}] 5.73 $rlin_bar $rlin_bars
series RB top
series RX top
series RLIN top
drop B2 nd [bx RB 0] [by RB top]
drop B2 ncas [expr {[bx RB [expr {$rb_bars - 1}]] + 0.8}] [by RB top]
drop B2 vss [bx RB 3] [rring RB]
drop B2 vss [bx RX 3] [rring RX]
set x0 [bx RX 0]
set x9 [bx RX [expr {$rx_bars - 1}]]
set y [by RX top]
drop B2 vdd $x0 $y
drop B2 vx $x9 $y

set cvx_y [set R(RX,cy)]
cap CVX $rx_x $cvx_y $cvx_w
via2 $x0 $y
m3v $x0 $cvx_y $y
rect m3 $x0 [expr {$cvx_y - 0.3}] [expr {$rx_x - $cvx_w / 2.0}] [expr {$cvx_y + 0.3}]
via3 $x9 $y
via2 $x9 $y
m4v $x9 $cvx_y $y
m4h $cvx_y [expr {$rx_x + $cvx_w / 2.0 - 1.0}] $x9

# Rlin from ninr down to vss, its far end strapped in metal1 to the ring
set x [bx RLIN [expr {$rlin_bars - 1}]]
drop B2 ninr [bx RLIN 0] [by RLIN top]
rect m1 [expr {$x - 1.0}] [by RLIN top] [expr {$x + 1.0}] [rring RLIN]
drop B2 vss $x [rring RLIN]


# shared nets of channel B joined right of everything that reaches it
set x [expr {max($rlin_x + $rlin_half, [rright MD]) + 1.5}]
foreach net $b_nets {
    link B1 B2 $net $x
    set x [expr {$x + 0.7}]
}
set edge_r [expr {max([rright MPdummy_r] + 0.6, $x + 0.5)}]

# Supplies: vdd trunk on the left edge, vss beside it, both in metal4
set vdd_x 1.4
set vss_x 3.6
rect m4 [expr {$vdd_x - 0.6}] [expr {$p_rail - 0.6}] [expr {$vdd_x + 0.6}] [expr {$rail_y + 0.5}]
rect m4 [expr {$vss_x - 0.6}] [expr {$n_rail - 0.6}] [expr {$vss_x + 0.6}] [expr {$T(A2,vss) + 0.5}]
vstack $vdd_x [expr {$rail_y + 0.2}]
vstack $vdd_x [expr {$p_rail - 0.15}]
vstack $vss_x [expr {$n_rail - 0.15}]
foreach ch {A2 B2} {
    via3 $vdd_x $T($ch,vdd)
    reach $ch vdd $vdd_x
    via3 $vss_x $T($ch,vss)
    reach $ch vss $vss_x
}

# Every port track runs to the right edge.
set ports {vdd vss ctl y na nb top iref ino ing c1o c1g c2o c2g cvo cvg cio cig en enb}
foreach net [lrange $ports 2 end] {
    if {[info exists T(B1,$net)]} {reach B1 $net $edge_r}
    if {[info exists T(B2,$net)]} {reach B2 $net $edge_r}
}
tracks

# Labels
pin vdd metal4 $vdd_x [expr {$rail_y - 2.0}] 1
pin vss metal4 $vss_x [expr {$T(A2,vss) - 1.0}] 2
set i 3
foreach net [lrange $ports 2 end] {
    if {$net eq "y"} {
        pin y metal1 [expr {[gx $first 0] + 2.0}] [expr {$y_line - 0.05}] $i
    } elseif {[info exists T(B1,$net)]} {
        pin $net metal3 [expr {$edge_r - 0.3}] $T(B1,$net) $i
    } else {
        pin $net metal3 [expr {$edge_r - 0.3}] $T(B2,$net) $i
    }
    incr i
}
foreach {net y} [list vx $T(B2,vx) x $T(A2,x)] {
    box values [um 5.0] [um $y] [um 5.2] [um [expr {$y + 0.1}]]
    label $net c metal3
}

select top cell
writeall force fvf_mirror {*}[cellname list children fvf_mirror]
quit -noprompt
