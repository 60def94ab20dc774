# Drawing steps that the two conveyor scripts share, sourced by layout/cccii.tcl and
# layout/cccii_q.tcl: painting on the 5 nm grid, wires and contacts, the kit's nfet and
# pfet placed by the kit's generator, and the ties of stripes, gates and rings.

# margin from a deep n-well box to the device rings inside it
set g 1.38

proc on_grid {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# wires along x or along y
proc hwire {layer x1 x2 y w} {rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
proc vwire {layer x y1 y2 w} {rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}

# contacts with their landings
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Place a transistor with the lower-left corner of its guard ring's centre line at (x, y).
# Gate contacts go on top (top 1) or at the bottom (top 0). Sources carry no metal1
# unless viasrc is given.
proc mos {name type w l nf x y top args} {
    global dev
    set p [expr {$l + 0.29}]
    set rx [expr {$nf * $p / 2 + 0.57}]
    set gap [expr {$type eq "pfet" ? 0.835 : 0.785}]
    set pad [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set ry [expr {($w + $gap + 0.475) / 2}]
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf m 1 guard 1 \
        topc $top botc [expr {!$top}] viasrc 0 {*}$args
    set cx [expr {$x + $rx}]
    set cy [expr {$y + $ry}]
    if {$top} {
        set dtop [expr {$cy + $ry - $gap}]
        set dbot [expr {$cy - $ry + 0.475}]
        set gy [expr {$dtop + $pad}]
    } else {
        set dtop [expr {$cy + $ry - 0.475}]
        set dbot [expr {$cy - $ry + $gap}]
        set gy [expr {$dbot - $pad}]
    }
    set dev($name) [dict create type $type l $l nf $nf p $p cx $cx cy $cy rx $rx ry $ry \
        dtop $dtop dbot $dbot gy $gy top $top]
}
proc d {name key} {global dev; dict get $dev($name) $key}

# x of diffusion stripe k (drains even, sources odd) and of gate finger j
proc sx {name k} {expr {[d $name cx] + ($k - [d $name nf] / 2.0) * [d $name p]}}
proc gx {name j} {expr {[d $name cx] + ($j + 0.5 - [d $name nf] / 2.0) * [d $name p]}}

# ring centre lines
proc left {name} {expr {[d $name cx] - [d $name rx]}}
proc right {name} {expr {[d $name cx] + [d $name rx]}}
proc bottom {name} {expr {[d $name cy] - [d $name ry]}}
proc top {name} {expr {[d $name cy] + [d $name ry]}}

# tie source stripes to the ring on the side away from the gate contacts
proc sources_to_ring {name {stripes {}}} {
    if {$stripes eq ""} {
        for {set k 1} {$k <= [d $name nf]} {incr k 2} {lappend stripes $k}
    }
    foreach k $stripes {
        set x [sx $name $k]
        if {[d $name top]} {
            rect li [expr {$x - 0.085}] [bottom $name] [expr {$x + 0.085}] [d $name dbot]
        } else {
            rect li [expr {$x - 0.085}] [d $name dtop] [expr {$x + 0.085}] [top $name]
        }
    }
}

# tie the gate contacts of a dummy to its ring
proc gates_to_ring {name} {
    for {set j 0} {$j < [d $name nf]} {incr j} {
        set x [gx $name $j]
        if {[d $name top]} {
            rect li [expr {$x - 0.085}] [d $name gy] [expr {$x + 0.085}] [top $name]
        } else {
            rect li [expr {$x - 0.085}] [bottom $name] [expr {$x + 0.085}] [d $name gy]
        }
    }
}

# dummy finger: gate and both stripes on the ring
proc dummy {name x y} {
    mos $name nfet 4 1.5 1 $x $y 0 viadrn 0 viagate 0
    sources_to_ring $name {0 1}
    gates_to_ring $name
}

# metal1 bar over the gate contacts, from the first finger to x2 (default: the last finger)
proc gate_bar {name {x2 {}}} {
    set half [expr {[d $name l] / 2 - 0.02}]
    set x1 [expr {[gx $name 0] - $half}]
    if {$x2 eq ""} {set x2 [expr {[gx $name [expr {[d $name nf] - 1}]] + $half}]}
    hwire m1 $x1 $x2 [d $name gy] 0.23
}

# drain stripe end on the side away from the gate, and a bar just beyond it
proc drain_end {name} {expr {[d $name top] ? [d $name dbot] : [d $name dtop]}}
proc drain_y {name} {
    expr {[d $name top] ? [d $name dbot] - 0.05 : [d $name dtop] + 0.05}
}
proc drain_bar {name x1 x2} {
    hwire m1 [expr {$x1 - 0.115}] [expr {$x2 + 0.115}] [drain_y $name] 0.3
}

# metal1 from stripe k out past the ring to y
proc drain_out {name k y} {vwire m1 [sx $name $k] [drain_end $name] $y 0.23}

# join the rings of two neighbours in local interconnect at height y
proc ring_join {a b y} {
    rect li [right $a] [expr {$y - 0.085}] [left $b] [expr {$y + 0.085}]
}

# a port label on a small box of metal
proc pin {name layer x y n} {
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
        [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name center $layer
    port make $n
}

# place a row of single w 4 l 1.5 fingers with abutted rings from x and return its right
# end. A device's fingers are named DEVICE_1, DEVICE_2 and so on, and names starting
# with D are dummies tied to the ring. The devices in floating keep their sources off the
# ring, with metal1 on them for a via.
proc finger_row {x y devices {floating {}}} {
    global finger_count placed
    foreach device $devices {
        if {[string match D* $device]} {
            dummy $device $x $y
            set name $device
        } elseif {$device in $floating} {
            set name ${device}_[incr finger_count($device)]
            mos $name nfet 4 1.5 1 $x $y 0 viasrc 100
            lappend placed $name
        } else {
            set name ${device}_[incr finger_count($device)]
            mos $name nfet 4 1.5 1 $x $y 0
            sources_to_ring $name
            lappend placed $name
        }
        set x [right $name]
    }
    return $x
}

# place the pfet source units (w 8 l 4) in an array of rows x cols sites from y, the outer
# sites dummies with gate and stripes on the ring; plan gives the drain net of each inner
# site, a list a row. A site's name is U<row>_<column>, and its net goes in net().
proc source_array {y rows cols plan} {
    global net
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set name U${r}_$c
            set ux [expr {$c * 5.43}]
            set uy [expr {$y + $r * 9.31}]
            if {$r == 0 || $r == $rows - 1 || $c == 0 || $c == $cols - 1} {
                mos $name pfet 8 4 1 $ux $uy 1 viadrn 0 viagate 0
                sources_to_ring $name {0 1}
                gates_to_ring $name
            } else {
                mos $name pfet 8 4 1 $ux $uy 1
                sources_to_ring $name
                set net($name) [lindex $plan [expr {$r - 1}] [expr {$c - 1}]]
            }
        }
    }
}

# wire the fingers of a loop row: each drain up to its net's track (a dict of net and
# height), diodes strapped over their source stripe, x gates joined in metal2 along the
# gate row, and y gates down to the lane under the pocket. nets gives each device's drain
# and gate. Risers start inside the drain stripe because its metal1 stops at the
# diffusion edge. The x of each drain riser goes in drains(net), in row order.
proc wire_loop_row {row nets tracks} {
    global drains
    set x_gates {}
    foreach name $row {
        lassign [dict get $nets [lindex [split $name _] 0]] drain gate
        set xd [sx $name 0]
        if {$gate eq $drain} {
            drain_bar $name $xd [sx $name 1]
            gate_bar $name [expr {[sx $name 1] + 0.115}]
            vwire m1 [sx $name 1] [d $name gy] [drain_y $name] 0.23
        }
        vwire m1 $xd [expr {[drain_end $name] - 0.3}] [dict get $tracks $drain] 0.23
        via1 $xd [dict get $tracks $drain]
        lappend drains($drain) $xd
        if {$gate eq "x"} {
            via1 [gx $name 0] [d $name gy]
            lappend x_gates [gx $name 0]
        } elseif {$gate eq "y"} {
            vwire m1 [gx $name 0] [d $name gy] -0.9 0.23
            set last_y_gate [gx $name 0]
        }
    }
    hwire m2 [lindex $x_gates 0] [lindex $x_gates end] [d [lindex $row 0] gy] 0.3
    hwire m1 -0.5 $last_y_gate -0.9 0.3
}

# tie vdd to the array's two rails, from -0.5 to xv on top and from bottom_x1 below, with
# contacts every 2.715 um, and strap the deep n-well taps up from the top of pocket d at
# top_xs and across from the right of pocket m at right_ys to xv
proc vdd_ties {xv bottom_x1 top_xs right_ys} {
    global array_x2 array_y array_y2 dnw_d dnw_m
    hwire m1 -0.5 [expr {$xv + 0.15}] $array_y2 0.3
    hwire m1 $bottom_x1 $array_x2 $array_y 0.3
    for {set xr 1.0} {$xr < $array_x2} {set xr [expr {$xr + 2.715}]} {
        mcon $xr $array_y2
        mcon $xr $array_y
    }
    set ntap_top [expr {[lindex $dnw_d 3] + 0.03}]
    foreach xr $top_xs {
        mcon $xr $ntap_top
        vwire m1 $xr $ntap_top $array_y 0.23
    }
    set ntap_right [expr {[lindex $dnw_m 2] + 0.03}]
    foreach yr $right_ys {
        mcon $ntap_right $yr
        hwire m1 $ntap_right $xv $yr 0.23
    }
}
