# cccii_q conveyor

source [file join [file dirname [info script]] conveyor_procs.tcl]

drc off
snap internal
load cccii_q

# translinear loop row
# Each device is drawn as three single fingers of w 4 l 1.5, in the order below. M4's fingers
# alternate with MR1's, which leaves MR1's centroid one finger from M4's. M1A and M1B are
# centred, and M4 and MD2 share a centroid a third of a finger left of centre.
set row_order {M1A M1B MD2 M4 MR1 MD2 M1B M4 MR1 M1A M4 MR1 M1A MD2 M1B}
set row_nets {M1A {f y} M1B {f y} MD2 {m m} M4 {x x} MR1 {z x}}

# place the fingers between two dummies
set placed {}
set x [finger_row $g $g [list DL {*}$row_order DR]]
set row $placed

# drain tracks above the row, one per net
set yf [expr {[top DL] + 0.66}]
set yz [expr {$yf + 0.7}]
set yx [expr {$yf + 1.4}]
set ym [expr {$yf + 2.1}]
set drain_track [dict create f $yf z $yz x $yx m $ym]

# wire each finger to its drain track, its diode strap and its gate line
wire_loop_row $row $row_nets $drain_track

# XCB beside the row; its ring stays clear of the dummy's because the two differ in height
mos XCB nfet 10 20 2 [expr {$x + 0.6}] $g 1 viadrn 0
sources_to_ring XCB {0 1 2}
gate_bar XCB

# join XCB's ring to the row's in li, or only the p-well carries d between them
hwire li [right DR] [left XCB] [bottom XCB] 0.17
set dnw_d [list 0 0 [expr {[right XCB] + $g}] [expr {[top XCB] + $g}]]

# pocket m below pocket x, right of pocket d
# MD1 and M3 are a matched pair of the loop, so both are drawn as the same three fingers
# of w 12 l 2 with their gates at the bottom.
set xm [expr {[lindex $dnw_d 2] + 6.3}]
mos MD1 nfet 12 2 3 [expr {$xm + $g}] $g 0
sources_to_ring MD1
set dnw_m [list $xm 0 [expr {[right MD1] + $g}] [expr {[top MD1] + $g}]]
set y_pocket_x [expr {[lindex $dnw_m 3] + 6.3}]
mos M3 nfet 12 2 3 [expr {$xm + $g}] [expr {$y_pocket_x + $g}] 0
sources_to_ring M3
set dnw_x [list $xm $y_pocket_x [expr {[right M3] + $g}] [expr {[top M3] + $g}]]

# M1S on the substrate between the pockets
mos M1S nfet 4 1.5 1 [expr {[lindex $dnw_d 2] + 1.0}] $g 1
sources_to_ring M1S

# deep n-wells with their n-well rings, keyed by the bulk net of each pocket
set pockets [list d $dnw_d m $dnw_m x $dnw_x]
foreach {bulk area} $pockets {
    lassign $area x1 y1 x2 y2
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    sky130::deep_nwell_draw
}

# source unit array, 5 x 9 sites with a ring of dummies; rows 1 to 3 hold the units
set array_y [expr {[lindex $dnw_d 3] + 4.5 + 0.3}]
set plan {
    {pb pl pb1 pb0 pb1 pl pb}
    {pb pb pl1 pl0 pl1 pb pb}
    {pb pl pb1 pb0 pb1 pl pb}
}
source_array $array_y 5 9 $plan
set array_x2 [right U0_8]
set array_y2 [top U4_8]

# drains onto metal2 tracks, low in rows 1 and 3 and high in row 2 to leave room for the switches
set collector {pb 44.2 pl 45.0 pb1 45.8 pb0 46.6 pl1 47.4 pl0 48.2}
for {set r 1} {$r <= 3} {incr r} {
    set nets [lsort -unique [lindex $plan [expr {$r - 1}]]]
    set nets [lsort -command {apply {{a b} {expr {[lsearch {pb pl pb1 pb0 pl1 pl0} $a] - [lsearch {pb pl pb1 pb0 pl1 pl0} $b]}}}} $nets]
    set k 0
    foreach n $nets {
        if {$r == 2} {
            set ty [expr {[d U${r}_1 dtop] - 1.0 - 0.8 * $k}]
        } else {
            set ty [expr {[d U${r}_1 dbot] + 1.0 + 0.8 * $k}]
        }
        set track($r,$n) $ty
        set first {}
        for {set c 1} {$c <= 7} {incr c} {
            if {$net(U${r}_$c) eq $n} {
                via1 [sx U${r}_$c 0] $ty
                if {$first eq ""} {set first [sx U${r}_$c 0]}
            }
        }
        set cx [dict get $collector $n]
        hwire m2 $first $cx $ty 0.3
        via1 $cx $ty
        incr k
    }
}

# collectors over the right dummy column
foreach {n cx} $collector {
    set ys {}
    foreach key [array names track *,$n] {lappend ys $track($key)}
    vwire m1 $cx [expr {min([tcl::mathfunc::min {*}$ys], 33.0)}] [tcl::mathfunc::max {*}$ys] 0.23
}

# gate buses of the unit rows and the bp spine over the left dummy column
for {set r 1} {$r <= 3} {incr r} {
    hwire m1 [expr {[d U${r}_0 cx] - 0.15}] [expr {[gx U${r}_7 0] + 1.98}] [d U${r}_1 gy] 0.23
}
vwire m1 [d U1_0 cx] [d U1_1 gy] [d U3_1 gy] 0.3


# switches, cascodes, top mirror and code inverters
set x [expr {$array_x2 + 0.5}]
set k 0
foreach name {SB0 SL0 SB1 SL1} {
    mos $name pfet 1 1 1 $x [expr {33.0 + 2.31 * $k}] 1 viasrc 100
    incr k
}
set x [expr {$x + 2.93}]
mos PBC pfet 28 1 1 $x $array_y 1 viasrc 100
mos PLC pfet 14 1 1 $x [expr {[top PBC] + 0.5}] 1 viasrc 100

# top mirror row over pocket x, its right end on the pockets' right edge
# MT0 and MT1 alternate as single fingers of w 6 l 3 in the order ABBABAAB between two
# dummies. Both centroids fall on the row's centre and both have the same spread about it,
# so a linear or a parabolic gradient along the row shifts the two alike. The cascodes are
# four fingers of w 6 l 0.5 each, as MTC0 in cccii, and sit above the drains of M3.
set mirror_order {DT1 MT0 MT1 MT1 MT0 MT1 MT0 MT0 MT1 DT2}
set x [expr {[lindex $dnw_x 2] - 10 * 4.43 - 2 * 4.3}]
set y [expr {[lindex $dnw_x 3] + 4.5 + 0.3}]
set mirror {}
foreach device $mirror_order {
    if {[string match D* $device]} {
        mos $device pfet 6 3 1 $x $y 1 viadrn 0 viagate 0
        sources_to_ring $device {0 1}
        gates_to_ring $device
        set name $device
    } else {
        set name ${device}_[incr finger_count($device)]
        mos $name pfet 6 3 1 $x $y 1
        sources_to_ring $name
        lappend mirror $name
    }
    set x [right $name]
}
foreach name {MTC0 MTC1} {
    mos $name pfet 6 0.5 4 $x $y 1 viasrc 100
    set x [right $name]
}

# code inverters above pocket x
set x [expr {[left M3] - 0.88}]
foreach i {0 1} {
    mos XIN$i nfet 0.5 0.5 1 $x 55.5 0
    sources_to_ring XIN$i
    mos XIP$i pfet 1 0.5 1 $x 59.0 1
    sources_to_ring XIP$i
    set x [expr {[right XIN$i] + 0.5}]
}

# XCF over the lower right of the unit array
box 30.8um 19.8um 30.8um 19.8um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCF w 16 l 16

# M3 and MD1: drains joined above the diffusion, MD1 strapped over its last source stripe
drain_bar M3 [sx M3 0] [sx M3 2]
drain_bar MD1 [sx MD1 0] [sx MD1 3]
gate_bar MD1 [expr {[sx MD1 3] + 0.115}]
vwire m1 [sx MD1 3] [d MD1 gy] [drain_y MD1] 0.23
gate_bar M3

# tracks from the loop row to the right
set yb [expr {[top XCB] + 0.66}]
set xf [sx PBC 0]
set xb [expr {$xm - 1.5}]
set xz [expr {[lindex $dnw_x 0] + 0.4}]
set xx [expr {$xm - 0.55}]
hwire m2 [lindex $drains(f) 0] [d M1S cx] $yf 0.3
hwire m2 [lindex $drains(z) 0] $xz $yz 0.3
hwire m2 [lindex $drains(x) 0] $xx $yx 0.3
hwire m2 [lindex $drains(m) 0] [right MD1] $ym 0.3

# f: M1S gate, PBC drain and the top plate of XCF
vwire m1 [d M1S cx] [d M1S gy] $yf 0.23
via1 [d M1S cx] $yf
drain_out PBC 0 [expr {$array_y - 0.5}]
via1 $xf [expr {$array_y - 0.5}]
via2 $xf [expr {$array_y - 0.5}]
via2 $xf $yf
vwire m3 $xf $yf [expr {$array_y + 0.2}] 0.4
via3 $xf [expr {$array_y + 0.2}]
hwire m4 45.8 [expr {$xf + 0.2}] [expr {$array_y + 0.2}] 0.4
vwire m4 46.0 $array_y 21.0 0.4

# d: M1S drain to the pocket's tap ring
hwire m1 [right XCB] [sx M1S 0] 3.0 0.23
mcon [right XCB] 3.0

# b: XCB gate, MD1, M3 gate and PLC drain on one vertical
# The PLC drain leaves on metal2 above the mirror row, clear of the row's tracks.
set ybt [expr {[top MTC0] + 1.3}]
vwire m1 [d XCB cx] [d XCB gy] $yb 0.23
via1 [d XCB cx] $yb
hwire m2 [d XCB cx] $xb $yb 0.3
hwire m1 $xb [sx MD1 0] [drain_y MD1] 0.3
hwire m1 $xb [gx M3 0] [d M3 gy] 0.23
via1 $xf $ybt
hwire m2 $xf $xb $ybt 0.3
foreach y [list [drain_y MD1] $yb [d M3 gy] $ybt] {
    if {$y != $yb && $y != $ybt} {via1 $xb $y}
    via2 $xb $y
}
vwire m3 $xb $yb $ybt 0.4

# m and x: loop row drains to the rings of their pockets, x on metal3 left of the pockets
via1 [right MD1] $ym
vwire m1 [right MD1] $ym 4.0 0.23
mcon [right MD1] 4.0
via2 $xx $yx
vwire m3 $xx $yx [d M3 cy] 0.4
via2 $xx [d M3 cy]
hwire m2 $xx [left M3] [d M3 cy] 0.3
via1 [left M3] [d M3 cy]
mcon [left M3] [d M3 cy]

# unit sources pb and pl to the cascodes
hwire m2 [dict get $collector pb] [sx PBC 1] $track(1,pb) 0.3
via1 [sx PBC 1] $track(1,pb)
hwire m2 [dict get $collector pl] [sx PLC 1] $track(3,pl) 0.3
vwire m1 [sx PLC 1] $track(3,pl) [d PLC dbot] 0.23
via1 [sx PLC 1] $track(3,pl)

# switches: drain and source to the collectors, gates to the code lines
set xq0 55.5
set xcp 56.3
set xq1 57.1
foreach {name dnet snet xq} [list SB0 pb pb0 $xq0 SL0 pl pl0 $xq0 SB1 pb pb1 $xq1 SL1 pl pl1 $xq1] {
    set yd [expr {[d $name dbot] + 0.2}]
    set ys [expr {[d $name dtop] - 0.2}]
    hwire m2 [dict get $collector $dnet] [sx $name 0] $yd 0.3
    via1 [dict get $collector $dnet] $yd
    via1 [sx $name 0] $yd
    hwire m2 [dict get $collector $snet] [sx $name 1] $ys 0.3
    via1 [dict get $collector $snet] $ys
    via1 [sx $name 1] $ys
    via1 [gx $name 0] [d $name gy]
    hwire m2 [gx $name 0] $xq [d $name gy] 0.3
    via2 $xq [d $name gy]
}

# cp: cascode gates
foreach name {PBC PLC} {
    via1 [gx $name 0] [d $name gy]
    hwire m2 [gx $name 0] $xcp [d $name gy] 0.3
    via2 $xcp [d $name gy]
}
set ycp [expr {[top MTC0] + 0.6}]
hwire m1 [expr {[gx MTC0 0] - 0.23}] [expr {[gx MTC1 3] + 0.23}] [d MTC0 gy] 0.23
vwire m1 [right MTC0] [d MTC0 gy] $ycp 0.23
via1 [right MTC0] $ycp
hwire m2 $xcp [right MTC0] $ycp 0.3
via2 $xcp $ycp
vwire m3 $xcp [d PBC gy] [d PLC gy] 0.4

# top mirror: one metal2 track a net across the drain stripes
set ytm1 [expr {[d MTC0 dbot] + 1.0}]
set ytm [expr {$ytm1 + 0.8}]
set yzt [expr {$ytm1 + 1.6}]
set ytt [expr {$ytm1 + 2.4}]
foreach name $mirror {
    set ty [expr {[string match MT0_* $name] ? $ytm : $ytm1}]
    via1 [sx $name 0] $ty
}
foreach k {1 3} {
    via1 [sx MTC0 $k] $ytm
    via1 [sx MTC1 $k] $ytm1
}
foreach k {0 2 4} {
    via1 [sx MTC0 $k] $ytt
    via1 [sx MTC1 $k] $yzt
}
hwire m2 [sx MT0_1 0] [sx MTC0 3] $ytm 0.3
hwire m2 [sx MT1_1 0] [sx MTC1 3] $ytm1 0.3

# t: mirror gates on one bar, joined over DT2 to the MTC0 drains and down to the M3 drains
# t takes the top track, so its riser over DT2 crosses no other track.
set xtr [gx DT2 0]
hwire m1 [expr {[gx [lindex $mirror 0] 0] - 1.48}] [expr {$xtr + 0.18}] [d DT2 gy] 0.23
via1 $xtr [d DT2 gy]
vwire m2 $xtr $ytt [d DT2 gy] 0.3
hwire m2 $xtr [sx MTC0 4] $ytt 0.3
vwire m1 [sx MTC0 2] [drain_y M3] [d MTC0 dbot] 0.23

# z: MTC1 drains to the loop row track on metal3
hwire m2 $xz [sx MTC1 4] $yzt 0.3
via2 $xz $yzt
via2 $xz $yz
vwire m3 $xz $yz $yzt 0.4

# code inverters: outputs straight between the pair, inputs down the left side
set xq0b [sx XIN0 0]
set xq1b [sx XIN1 0]
foreach i {0 1} code [list q0 q1] xq [list $xq0 $xq1] yq [list 58.2 57.5] {
    set xin [expr {[left XIN$i] - 0.4 + 0.15 * $i}]
    if {$i == 1} {set xin [expr {([right XIN0] + [left XIN1]) / 2}]}
    set xout [sx XIN$i 0]
    vwire m1 $xout [d XIN$i dtop] [d XIP$i dbot] 0.23
    via1 $xout $yq
    hwire m2 $xq $xout $yq 0.3
    via2 $xq $yq
    hwire m1 $xin [expr {[gx XIN$i 0] + 0.23}] [d XIN$i gy] 0.23
    hwire m1 $xin [expr {[gx XIP$i 0] + 0.23}] [d XIP$i gy] 0.23
    vwire m1 $xin [d XIN$i gy] [d XIP$i gy] 0.23
    set xcode($code) $xin
}
vwire m3 $xq0 [d SB0 gy] 58.2 0.4
vwire m3 $xq1 [d SB1 gy] 57.5 0.4

# wells of the inverter pairs joined in li
set yl [expr {[d XIN0 cy]}]
rect li [right XIN0] [expr {$yl - 0.085}] [left XIN1] [expr {$yl + 0.085}]
set yl [expr {[d XIP0 cy]}]
rect li [right XIP0] [expr {$yl - 0.085}] [left XIP1] [expr {$yl + 0.085}]
foreach {a b} {U2_8 SB0 SL1 PBC PBC PLC} {
    set yl [expr {$a eq "PBC" ? [top PBC] - 0.1 : [d $b cy]}]
    if {$a eq "PBC"} {
        rect li [expr {[d PBC cx] - 1.0}] [top PBC] [expr {[d PBC cx] - 0.8}] [bottom PLC]
    } else {
        rect li [right $a] [expr {$yl - 0.085}] [left $b] [expr {$yl + 0.085}]
    }
}

# vdd: rails along the array, the pocket rings and a strap on the right edge
set xv [expr {[lindex $dnw_m 2] + 1.18}]
vdd_ties $xv 0 {1.0 40.0} [list 4.0 [expr {$y_pocket_x + 4.0}]]
mcon [right MTC1] [d MTC1 cy]
hwire m1 [right MTC1] $xv [d MTC1 cy] 0.23
mcon [right XIP1] [d XIP1 cy]
hwire m1 [right XIP1] $xv [d XIP1 cy] 0.23
vwire m1 $xv 4.0 $array_y2 0.3

# vss: rail under everything, up the left edge to XCF and up the right edge to the inverters
set yv -1.8
set xs_left -0.6
set xs_right [expr {$xv + 0.65}]
hwire m2 [expr {$xs_left - 0.3}] [expr {$xs_right + 0.3}] $yv 0.6
via2 $xs_left $yv
vwire m3 $xs_left $yv 20.4 0.4
hwire m3 [expr {$xs_left - 0.2}] 31.0 20.1 0.6
via2 $xs_right $yv
mcon [right XIN1] [d XIN1 cy]
hwire m1 [right XIN1] [expr {[right XIN1] + 0.5}] [d XIN1 cy] 0.23
via1 [expr {[right XIN1] + 0.5}] [d XIN1 cy]
hwire m2 [expr {[right XIN1] + 0.5}] $xs_right [d XIN1 cy] 0.3
via2 $xs_right [d XIN1 cy]
vwire m3 $xs_right $yv [d XIN1 cy] 0.4
mcon [d M1S cx] [bottom M1S]
vwire m1 [d M1S cx] [bottom M1S] $yv 0.23
via1 [d M1S cx] $yv

# ports in the schematic's order
pin y metal1 -0.3 -0.9 1
pin x metal2 62.0 $yx 2
pin z metal3 $xz 20.0 3
pin q0 metal1 $xcode(q0) 58.0 4
pin q1 metal1 $xcode(q1) 58.5 5
pin bp metal1 [d U1_0 cx] 45.0 6
pin cp metal3 $xcp 60.0 7
pin vdd metal1 0.0 $array_y2 8
pin vss metal2 0.0 $yv 9

# write the p-well of each pocket
# deep_nwell_draw grows the box by 0.4 um before it draws the 1.43 um n-well ring, so the
# p-well is the deep n-well box shrunk by 1.03 um on every side.
set inset [expr {1.43 - 0.4}]
set report [open cccii_q.pockets w]
puts $report "# p-well pockets of cccii_q from layout/cccii_q.tcl: bulk net, area in um2, perimeter in um"
foreach {bulk area} $pockets {
    lassign $area x1 y1 x2 y2
    set width [expr {[on_grid $x2] - [on_grid $x1] - 2 * $inset}]
    set height [expr {[on_grid $y2] - [on_grid $y1] - 2 * $inset}]
    puts $report [format "%s %.3f %.3f" $bulk [expr {$width * $height}] [expr {2 * ($width + $height)}]]
}
close $report
puts "wrote cccii_q.pockets"

select top cell
gds write cccii_q
quit -noprompt
