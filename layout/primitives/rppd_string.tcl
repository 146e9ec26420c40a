# rppd string primitive

namespace eval olive::rppd_string {
    # Kit range of one rppd body, from the kit's technology parameters and layout rules
    variable wmin 0.50
    variable wmax 1000.0
    variable lmin 0.50
    variable lmax 1000.0
    variable grid 0.01

    # Poly to poly space between segments, so that their SalBlocks stay apart by more than Sal.b (0.42 um)
    variable space 0.84
}

proc olive::rppd_string::defaults {} {
    return {w 0.50 l 10.0 segments 8 dummies 1}
}

proc olive::rppd_string::check {params} {
    variable wmin
    variable wmax
    variable lmin
    variable lmax
    variable grid
    set cell rppd_string
    olive::require_keys $cell [defaults] $params

    olive::length $cell $params w $wmin $wmax "the kit's rppd"
    olive::length $cell $params l $lmin $lmax "the kit's rppd"

    # The generator draws about the segment's centre, so half of w and l must fall on the 5 nm grid.
    foreach key {w l} {
        set steps [expr {[dict get $params $key] / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            olive::fail $cell "$key = [dict get $params $key] um is off the 0.01 um grid that a segment drawn about its centre needs"
        }
    }

    olive::integer $cell $params segments 1 64
    olive::integer $cell $params dummies 0 4
    return $params
}

proc olive::rppd_string::ports {} {
    return {A B SUB}
}

# Intended netlist, one rppd instance per segment and no dummies
proc olive::rppd_string::netlist {name params} {
    set params [check $params]
    set w [dict get $params w]
    set l [dict get $params l]
    set count [dict get $params segments]
    set lines [list ".subckt $name [join [ports]]"]
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index == 1 ? "A" : "n[expr {$index - 1}]"}]
        set to [expr {$index == $count ? "B" : "n$index"}]
        lappend lines "XR$index $from $to SUB rppd w=${w}u l=${l}u b=0"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Order of the columns along the row (segment or dummy)
proc olive::rppd_string::columns {params} {
    set dummies [lrepeat [dict get $params dummies] dummy]
    return [concat $dummies [lrepeat [dict get $params segments] segment] $dummies]
}

# End where active segment INDEX joins the next one
proc olive::rppd_string::joint_end {index} {
    return [expr {$index % 2 ? "bottom" : "top"}]
}

proc olive::rppd_string::extent_in {layers x1 y1 x2 y2} {
    select clear
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area $layers
    set bbox [select bbox]
    select clear
    return $bbox
}

# One straight segment from the kit's generator
#
# The guard ring, vias and port labels are left off, because the string ties
# the substrate and routes the ends itself. Bar contacts are left off (bar 0)
# to keep CntB.h1, as the sign-off's notes on this kit advise.
proc olive::rppd_string::segment_cell {w l} {
    set reach [expr {$l + 10.0}]
    return [olive::generated_cell "olive_rppd_w[olive::tag $w]_l[olive::tag $l]" rppd \
        [list w $w l $l nx 1 m 1 guard 0 bar 0 vias 0 doports 0] {
        dict create poly [olive::extent "poly,pc,pres"] \
            top [extent_in m1 -$reach 0 $reach $reach] \
            bottom [extent_in m1 -$reach -$reach $reach 0]
    }]
}

# Paint the string into the current cell with its lower left near x0, y0.
#
# The segments stand side by side, and Metal1 straps join them at alternate
# ends into one series string from A to B. Each dummy has both ends strapped
# together and down to the substrate rail, so it is a resistor shorted to SUB.
proc olive::rppd_string::draw {params {x0 0} {y0 0}} {
    variable space
    set params [check $params]
    set segment [segment_cell [dict get $params w] [dict get $params l]]
    lassign [dict get $segment poly] px1 py1 px2 py2
    lassign [dict get $segment top] tx1 ty1 tx2 ty2
    lassign [dict get $segment bottom] ux1 uy1 ux2 uy2

    # Row geometry
    set pitch [expr {($px2 - $px1) + $space}]
    set strap 0.14
    set implant 0.18
    set rail_gap 1.0
    set rail_height 0.50
    set order [columns $params]
    set count [llength $order]
    set origin_x [expr {$x0 - $px1 + $implant}]
    set rail_top [expr {$py1 - $rail_gap}]
    set origin_y [expr {$y0 - ($rail_top - $rail_height)}]

    set left [expr {$origin_x + $px1 - $implant}]
    set right [expr {$origin_x + ($count - 1) * $pitch + $px2 + $implant}]
    set boxes [dict create]

    # Pads of every column's ends, widened outwards by the strap height
    for {set slot 0} {$slot < $count} {incr slot} {
        set x [expr {$origin_x + $slot * $pitch}]
        dict set pads $slot top [list [expr {$x + $tx1}] [expr {$origin_y + $ty1}] \
            [expr {$x + $tx2}] [expr {$origin_y + $ty2 + $strap}]]
        dict set pads $slot bottom [list [expr {$x + $ux1}] [expr {$origin_y + $uy1 - $strap}] \
            [expr {$x + $ux2}] [expr {$origin_y + $uy2}]]
        olive::place [dict get $segment name] $x $origin_y
    }

    # Substrate rail with its tie diffusion
    set rail_bottom [expr {$origin_y + $rail_top - $rail_height}]
    set rail_top [expr {$origin_y + $rail_top}]
    olive::tie_strip nmos $left $rail_bottom $right $rail_top
    dict set boxes SUB [list $left $rail_bottom $right $rail_top]

    # Straps between active segments at alternate ends
    set first [dict get $params dummies]
    set segments [dict get $params segments]
    for {set index 0} {$index < $segments - 1} {incr index} {
        set end [joint_end $index]
        lassign [dict get $pads [expr {$first + $index}] $end] x1 y1
        lassign [dict get $pads [expr {$first + $index + 1}] $end] - - x2 y2
        olive::rect m1 $x1 $y1 $x2 $y2
    }

    # Free ends of the string
    set last [expr {$first + $segments - 1}]
    set free_end [expr {$segments % 2 ? "top" : "bottom"}]
    dict set boxes A [dict get $pads $first bottom]
    dict set boxes B [dict get $pads $last $free_end]
    foreach net {A B} {
        olive::rect m1 {*}[dict get $boxes $net]
    }

    # Dummies shorted end to end and down to the rail
    for {set slot 0} {$slot < $count} {incr slot} {
        if {[lindex $order $slot] ne "dummy"} {
            continue
        }
        set x [expr {$origin_x + $slot * $pitch}]
        olive::rect m1 {*}[dict get $pads $slot top]
        olive::rect m1 {*}[dict get $pads $slot bottom]
        olive::rect m1 [expr {$x - 0.15}] $rail_top [expr {$x + 0.15}] \
            [lindex [dict get $pads $slot top] 3]
    }

    # Port labels
    foreach net [ports] {
        olive::pin $net m1 {*}[dict get $boxes $net]
    }

    set top [expr {max([lindex [dict get $pads 0 top] 3], $origin_y + $py2 + $implant)}]
    dict set boxes bbox [list $left $rail_bottom $right $top]
    return $boxes
}
