# MIM capacitor array
# Units of 14 x 14 um at a pitch of 16 um, the active ones inside a ring of dummy units.
# cap_c1 sets cell and its inner dummies, then sources this file, so both arrays have
# the same unit, outline and neighbours. Run from build/layout.
if {![info exists cell]} {set cell cap_c2}
if {![info exists dummies]} {set dummies {}}
set P 16.0 ;# site pitch; capm 14 um leaves a gap of 2 um
set rows 6 ;# 4 x 7 active sites, 144 x 96 um
set cols 9

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc active {r c} {
    global rows cols dummies
    expr {$r > 0 && $r < $rows - 1 && $c > 0 && $c < $cols - 1 && [lsearch $dummies "$r $c"] < 0}
}

drc off
snap internal
load $cell

# bottom plates: one metal3 sheet under every unit
rect m3 0 0 [expr {$cols * $P}] [expr {$rows * $P}]
# top plates: a metal4 cross on capm contacts, since a full metal4 plate
# over metal3 adds about 5% of false top to bottom capacitance in Magic
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$c * $P}]
        set y [expr {$r * $P}]
        set xm [expr {$x + $P / 2}]
        set ym [expr {$y + $P / 2}]
        rect mimcap [expr {$x + 1}] [expr {$y + 1}] [expr {$x + 15}] [expr {$y + 15}]
        rect mimcc [expr {$x + 1.2}] [expr {$ym - 0.495}] [expr {$x + 14.8}] [expr {$ym + 0.495}]
        rect mimcc [expr {$xm - 0.495}] [expr {$y + 1.2}] [expr {$xm + 0.495}] [expr {$y + 14.8}]
        rect m4 [expr {$x + 1.195}] [expr {$ym - 0.5}] [expr {$x + 14.805}] [expr {$ym + 0.5}]
        rect m4 [expr {$xm - 0.5}] [expr {$y + 1.195}] [expr {$xm + 0.5}] [expr {$y + 14.805}]
        if {[active $r $c]} {
            # straps to the active neighbours on the right and above
            if {[active $r [expr {$c + 1}]]} {rect m4 [expr {$x + 14.5}] [expr {$ym - 0.5}] [expr {$x + 17.5}] [expr {$ym + 0.5}]}
            if {[active [expr {$r + 1}] $c]} {rect m4 [expr {$xm - 0.5}] [expr {$y + 14.5}] [expr {$xm + 0.5}] [expr {$y + 17.5}]}
        } else {
            # dummy: top plate down to the sheet by via3, both plates on bottom
            set vx [expr {$c == 0 ? 0.35 : $x}]
            rect m4 [expr {$vx - 0.3}] [expr {$ym - 0.5}] [expr {$x + 1.5}] [expr {$ym + 0.5}]
            rect via3 [expr {$vx - 0.2}] [expr {$ym - 0.2}] [expr {$vx + 0.2}] [expr {$ym + 0.2}]
        }
    }
}
# top out to the right edge, along the gap between rows 2 and 3 from the strap of sites (2,7)-(3,7)
rect m4 [expr {7.5 * $P - 0.5}] [expr {3 * $P - 0.5}] [expr {$cols * $P}] [expr {3 * $P + 0.5}]
box [expr {$cols * $P - 1}]um [expr {3 * $P - 0.5}]um [expr {$cols * $P}]um [expr {3 * $P + 0.5}]um
label top center metal4
port make 1
box 0um [expr {3 * $P - 0.5}]um 1um [expr {3 * $P + 0.5}]um
label bottom center metal3
port make 2
select top cell
gds write $cell
quit -noprompt
