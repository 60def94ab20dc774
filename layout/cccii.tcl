# cccii conveyor

source [file join [file dirname [info script]] conveyor_procs.tcl]

drc off
snap internal
load cccii

# place the loop row in pocket d, dummies at both ends
# Each device's centroid lies within a sixth of a finger pitch of the row's centre, and
# that of M1A and M1B together exactly on it. M4, MR1 and MR2 also spread equally about
# the centre to within 3%, so a curved gradient moves the Z copies with M4.
set placed {}
set loop_order {M1B M4 MR1 M1A MR2 MD2 MR2 MD2 MR1 M1B M1A M4 M1A M4 MD2 MR1 MR2 M1B}
set x [finger_row $g $g [list DL {*}$loop_order DR]]
set row $placed

# place XCB beside the row, its ring joined to the row's along the bottom
# XCB is drawn as four fingers of w 5, so pocket d is only 1 um taller than the row needs.
mos XCB nfet 5 20 4 [expr {$x + 0.6}] $g 1 viadrn 0
sources_to_ring XCB {0 1 2 3 4}
gate_bar XCB
rect li [right DR] [expr {$g - 0.085}] [left XCB] [expr {$g + 0.085}]
set dnw_d [list 0 0 [expr {[right XCB] + $g}] [expr {[top XCB] + $g}]]

# place M1S on the substrate right of pocket d
mos M1S nfet 4 1.5 1 [expr {[lindex $dnw_d 2] + 1.0}] $g 1
sources_to_ring M1S

# place the source units, 4 x 8 sites with the units in rows 1 and 2
set array_y [expr {[lindex $dnw_d 3] + 4.5 + 0.3}]
source_array $array_y 4 8 [lrepeat 2 {pb pl pb pb pl pb}]
set array_x2 [right U0_7]
set array_y2 [top U3_7]

# place the cascodes right of the array
set x [expr {$array_x2 + 0.5}]
mos PBC pfet 16 1 1 $x $array_y 1 viasrc 100
mos PLC pfet 8 1 1 $x [expr {[top PBC] + 0.5}] 1 viasrc 100

# place pocket m above pocket d and pocket x above pocket m, right of the cascodes
# and clear of their n-well, each with dummies as in the loop row
# MRC2 shares pocket x with M3, so that its source sits at x like the drain of M4. Their
# fingers alternate about the row's centre, each centroid within a sixth of a pitch of it.
set xm [expr {[right PBC] + 5.0}]
set y [expr {[lindex $dnw_d 3] + 6.3}]
set x [finger_row [expr {$xm + $g}] [expr {$y + $g}] {DM1 MD1 MD1 MD1 DM2}]
set dnw_m [list $xm $y [expr {$x + $g}] [expr {[top DM1] + $g}]]
set y [expr {[lindex $dnw_m 3] + 6.3}]
set x [finger_row [expr {$xm + $g}] [expr {$y + $g}] {DX1 M3 MRC2 M3 MRC2 MRC2 M3 DX2} MRC2]
set dnw_x [list $xm $y [expr {$x + $g}] [expr {[top DX1] + $g}]]

# draw the deep n-wells with their n-well rings
foreach area [list $dnw_d $dnw_m $dnw_x] {
    lassign $area x1 y1 x2 y2
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    sky130::deep_nwell_draw
}

# place the top mirror above pocket x and clear of the n-well of PLC, with an MTC0
# drain over the drains of M3
set y [expr {max([lindex $dnw_x 3] + 4.5 + 0.3, [top PLC] + 1.9)}]
set x [expr {[right PBC] + 0.5}]
foreach {name w l nf} {MTC1 6 1 1 MT1 6 1.5 1 MT0 6 1.5 1 MTC0 6 0.5 4 MT2 6 1.5 1 MTC2 6 1 1} {
    if {[string match MTC* $name]} {
        mos $name pfet $w $l $nf $x $y 1 viasrc 100
    } else {
        mos $name pfet $w $l $nf $x $y 1
        sources_to_ring $name
    }
    set x [expr {[right $name] + 0.5}]
}
set xt [sx MTC0 2]

# place XCF right of pocket m
set xcf_x [expr {[lindex $dnw_m 2] + 1.5}]
set xcf_y [lindex $dnw_m 1]
box ${xcf_x}um ${xcf_y}um ${xcf_x}um ${xcf_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCF w 10 l 10
set xcf_mid [expr {$xcf_y + 5.2}]

# join the n-well rings of the array, cascodes and mirror in local interconnect
ring_join U0_7 PBC [expr {$array_y + 4.0}]
rect li [expr {[d PBC cx] - 1.0}] [top PBC] [expr {[d PBC cx] - 0.8}] [bottom PLC]
foreach {a b} {MTC1 MT1 MT1 MT0 MT0 MTC0 MTC0 MT2 MT2 MTC2} {
    ring_join $a $b [d $a cy]
}

# wire the loop row: drains up to their tracks, diodes strapped over the source stripe,
# x gates on a metal2 bus and y gates down to a lane under pocket d
set loop_nets {M1A {f y} M1B {f y} MD2 {m m} M4 {x x} MR1 {z1 x} MR2 {r2 x}}
set yf [expr {[top DL] + 0.66}]
set yz1 [expr {$yf + 0.7}]
set yz2 [expr {$yf + 1.4}]
set yx [expr {$yf + 2.1}]
set ymt [expr {$yf + 2.8}]
set loop_track [dict create f $yf z1 $yz1 r2 $yz2 x $yx m $ymt]
wire_loop_row $row $loop_nets $loop_track

# join the fingers of MD1, each strapped as a diode
foreach name {MD1_1 MD1_2 MD1_3} {
    gate_bar $name [expr {[sx $name 1] + 0.115}]
    vwire m1 [sx $name 1] [d $name gy] [drain_y $name] 0.23
}
drain_bar MD1_1 [sx MD1_1 0] [sx MD1_3 1]

# join the fingers of pocket x: one gate bar (b), and metal2 tracks across the stripes for
# the drains of M3 (t), the drains of MRC2 (z2b) and the sources of MRC2 (r2)
hwire m1 [expr {[gx M3_1 0] - 0.73}] [expr {[gx M3_3 0] + 0.73}] [d M3_1 gy] 0.23
set yr2 [expr {[d M3_1 dbot] + 0.8}]
set yz2b [d M3_1 cy]
set yt [expr {[d M3_1 dtop] - 0.8}]
foreach {names k ty} {{M3_1 M3_2 M3_3} 0 yt {MRC2_1 MRC2_2 MRC2_3} 0 yz2b {MRC2_1 MRC2_2 MRC2_3} 1 yr2} {
    foreach name $names {via1 [sx $name $k] [set $ty]}
}
hwire m2 [sx M3_1 0] [sx M3_3 0] $yt 0.3
set xz2b [expr {[right DX2] + 1.0}]
hwire m2 [sx MRC2_1 0] $xz2b $yz2b 0.3

# run the loop row nets to the right along their tracks
set xf [sx PBC 0]
set xz1 [sx MTC1 0]
set xz2 [sx MTC2 0]
set xb [expr {$xm - 1.9}]
set x_riser [d DM2 cx]
set m_riser [d MD1_2 cx]
set xr2 [expr {$xm - 0.9}]
foreach {signal xend} [list f [d M1S cx] z1 $xz1 r2 $xr2 x $x_riser m $m_riser] {
    set ends [list {*}$drains($signal) $xend]
    hwire m2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] [dict get $loop_track $signal] 0.3
}

# tie the M1S drain to the ring of pocket d
hwire m1 [right XCB] [sx M1S 0] 3.0 0.23
mcon [right XCB] 3.0

# tie the m and x tracks to the rings of their pockets, x through the dummy column
via1 $m_riser $ymt
vwire m1 $m_riser $ymt [bottom MD1_2] 0.23
mcon $m_riser [bottom MD1_2]
via1 $x_riser $yx
vwire m1 $x_riser $yx [bottom DX2] 0.23
mcon $x_riser [bottom DX2]

# take r2 from its loop row track up to the MRC2 sources on metal3, left of pocket m
via2 $xr2 $yz2
vwire m3 $xr2 $yz2 $yr2 0.4
via2 $xr2 $yr2
hwire m2 $xr2 [sx MRC2_3 1] $yr2 0.3

# connect f to the M1S gate, the PBC drain and the top plate of XCF
vwire m1 [d M1S cx] [d M1S gy] $yf 0.23
via1 [d M1S cx] $yf
set yfb [expr {$array_y - 0.5}]
drain_out PBC 0 $yfb
via1 $xf $yfb
via2 $xf $yfb
via2 $xf $yf
vwire m3 $xf $yf $xcf_mid 0.4
via3 $xf $xcf_mid
hwire m4 $xf [expr {$xcf_x + 1.0}] $xcf_mid 0.5

# connect b (XCB and M3 gates, MD1 and the PLC drain) on one riser left of the pockets
set yb [expr {$ymt + 0.7}]
vwire m1 [d XCB cx] [d XCB gy] $yb 0.23
via1 [d XCB cx] $yb
hwire m2 $xb [d XCB cx] $yb 0.3
via1 $xb $yb
hwire m1 $xb [sx MD1_1 0] [drain_y MD1_1] 0.3
hwire m1 $xb [gx M3_1 0] [d M3_1 gy] 0.23
set ybt [expr {[bottom PLC] - 0.25}]
drain_out PLC 0 $ybt
via1 $xf $ybt
hwire m2 $xf $xb $ybt 0.3
via1 $xb $ybt
vwire m1 $xb $yb [expr {max($ybt, [d M3_1 gy])}] 0.23

# collect the unit drains on two metal2 tracks a row, joined over the right dummy column
set collector [dict create pb [expr {[d U1_7 cx] - 1.1}] pl [expr {[d U1_7 cx] + 0.1}]]
for {set r 1} {$r <= 2} {incr r} {
    set k 0
    foreach n {pb pl} {
        set ty [expr {[d U${r}_1 dbot] + 1.0 + 0.8 * $k}]
        set track($r,$n) $ty
        set first {}
        for {set c 1} {$c <= 6} {incr c} {
            if {$net(U${r}_$c) eq $n} {
                via1 [sx U${r}_$c 0] $ty
                if {$first eq ""} {set first [sx U${r}_$c 0]}
            }
        }
        hwire m2 $first [dict get $collector $n] $ty 0.3
        via1 [dict get $collector $n] $ty
        incr k
    }
}
foreach n {pb pl} {
    vwire m1 [dict get $collector $n] $track(1,$n) $track(2,$n) 0.23
}

# run pb and pl to the cascode sources
hwire m2 [dict get $collector pb] [sx PBC 1] $track(1,pb) 0.3
via1 [sx PBC 1] $track(1,pb)
hwire m2 [dict get $collector pl] [sx PLC 1] $track(2,pl) 0.3
via1 [sx PLC 1] $track(2,pl)

# join the unit gates (bp) by a bus along each row and a spine over the left dummy column
for {set r 1} {$r <= 2} {incr r} {
    hwire m1 [expr {[d U${r}_0 cx] - 0.15}] [expr {[gx U${r}_6 0] + 1.98}] [d U${r}_1 gy] 0.23
}
vwire m1 [d U1_0 cx] [d U1_1 gy] [d U2_1 gy] 0.3

# join the mirror drains to the cascode sources (tm, tm1 and tm2)
set y1 [expr {[bottom MT0] - 0.3}]
set y3 [expr {$y1 - 1.0}]
foreach {a ka b kb} {MTC1 1 MT1 0 MT2 0 MTC2 1} {
    drain_out $a $ka $y1
    drain_out $b $kb $y1
    hwire m2 [sx $a $ka] [sx $b $kb] $y1 0.3
    via1 [sx $a $ka] $y1
    via1 [sx $b $kb] $y1
}
set ytm [expr {[d MTC0 dbot] + 1.0}]
hwire m2 [sx MT0 0] [sx MTC0 3] $ytm 0.3
foreach {name k} {MT0 0 MTC0 1 MTC0 3} {via1 [sx $name $k] $ytm}

# join the MTC0 drains and the mirror gates (t) on a metal2 bar across the row, and take
# one MTC0 drain down to the drains of M3 with a jog on metal2 above pocket x
set ytd [expr {[d MTC0 dbot] + 1.8}]
hwire m2 [gx MT1 0] [gx MT2 0] $ytd 0.3
foreach k {0 2 4} {via1 [sx MTC0 $k] $ytd}
foreach name {MT1 MT0 MT2} {
    vwire m1 [gx $name 0] [d $name gy] $ytd 0.23
    via1 [gx $name 0] $ytd
}
set yj [expr {[lindex $dnw_x 3] + 1.6}]
vwire m1 $xt $yj [d MTC0 dbot] 0.23
via1 $xt $yj
hwire m2 [sx M3_1 0] $xt $yj 0.3
via1 [sx M3_1 0] $yj
vwire m1 [sx M3_1 0] [expr {[drain_end M3_1] - 0.3}] $yj 0.23

# take the z1 cascode drain down to its loop row track, and the z2t drain out on metal3
# The second Z output leaves as two pins, its top copy (z2t) and its bottom replica's
# cascode drain (z2b), so that the output copy can low-pass each half on its own.
foreach {name xz} [list MTC1 $xz1 MTC2 $xz2] {
    drain_out $name 0 $y3
    via1 $xz $y3
    via2 $xz $y3
}
via2 $xz1 $yz1
vwire m3 $xz1 $yz1 $y3 0.4
vwire m3 $xz2 [expr {$y3 - 1.5}] $y3 0.4

# join the cascode gates (cp)
gate_bar MTC0
set xcp [sx PBC 1]
set ycp [d MTC1 gy]
hwire m2 $xcp [gx MTC2 0] $ycp 0.3
foreach name {MTC1 MTC2} {via1 [gx $name 0] $ycp}
via1 [gx MTC0 1] $ycp
via2 $xcp $ycp
foreach name {PBC PLC} {
    via1 [gx $name 0] [d $name gy]
    hwire m2 [gx $name 0] $xcp [d $name gy] 0.3
    via2 $xcp [d $name gy]
}
vwire m3 $xcp [d PBC gy] $ycp 0.4

# tie vdd rails round the array to the deep n-well rings, the mirror and the right edge
set xv [expr {[right M1S] + 0.8}]
set yrs [list [expr {[lindex $dnw_m 1] + 4.0}] [expr {[lindex $dnw_x 1] + 4.0}]]
vdd_ties $xv -0.5 {1.0 36.43} [lindex $yrs 0]
set ntap_x [expr {[lindex $dnw_x 2] + 0.03}]
mcon $ntap_x [lindex $yrs 1]
hwire m1 $ntap_x $xv [lindex $yrs 1] 0.23
vwire m1 -0.35 $array_y $array_y2 0.3
vwire m1 $xv [lindex $yrs 0] $array_y2 0.3
set xmv [expr {[left MT0] + 0.5}]
mcon $xmv [top MT0]
vwire m1 $xmv [top MT0] $array_y2 0.23

# run vss under everything and up the right edge to the bottom plate of XCF
set yv -1.8
set xs [expr {$xv + 0.7}]
hwire m2 -0.5 [expr {$xs + 0.3}] $yv 0.6
mcon [d M1S cx] [bottom M1S]
vwire m1 [d M1S cx] [bottom M1S] $yv 0.23
via1 [d M1S cx] $yv
via2 $xs $yv
vwire m3 $xs $yv $xcf_mid 0.4
hwire m3 [expr {$xcf_x + 11.0}] $xs $xcf_mid 0.6

# label the ports in the schematic's order
pin y metal1 -0.3 -0.9 1
pin x metal2 [expr {[lindex $drains(x) 0] + 0.5}] $yx 2
pin z1 metal3 $xz1 [expr {$y3 - 1.0}] 3
pin z2t metal3 $xz2 [expr {$y3 - 1.0}] 4
pin z2b metal2 $xz2b $yz2b 5
pin bp metal1 [d U1_0 cx] [expr {([d U1_1 gy] + [d U2_1 gy]) / 2}] 6
pin cp metal3 $xcp [expr {$ycp - 2.0}] 7
pin vdd metal1 0.0 $array_y2 8
pin vss metal2 0.0 $yv 9

# write each pocket's p-well, inside its n-well ring, for the junction netlist
# deep_nwell_draw grows the box by 0.4 um before it draws the 1.43 um n-well ring, so the
# p-well is the deep n-well box shrunk by 1.03 um on every side.
set out [open cccii.pockets w]
puts $out "# p-well pockets of cccii from layout/cccii.tcl: bulk net, area in um2, perimeter in um"
foreach {pocket area} [list d $dnw_d m $dnw_m x $dnw_x] {
    lassign $area x1 y1 x2 y2
    set w [expr {$x2 - $x1 - 2 * 1.03}]
    set h [expr {$y2 - $y1 - 2 * 1.03}]
    puts $out [format "%s %.2f %.2f" $pocket [expr {$w * $h}] [expr {2 * ($w + $h)}]]
}
close $out

select top cell
gds write cccii
quit -noprompt
