# Matched pair primitive

namespace eval olive::matched_pair {}

proc olive::matched_pair::defaults {} {
    return {type nmos w 2.0 w2 {} l 1.0 fingers 2 dummies 1 source shared tie 1 form pair buses beside dummy_l {}}
}

proc olive::matched_pair::check {params} {
    set cell matched_pair
    set params [olive::require_keys $cell [defaults] $params {buses dummy_l}]

    set type [olive::choice $cell $params type {nmos pmos}]
    set device [olive::device $type]
    set model [dict get $device model]
    olive::length $cell $params w [dict get $device wmin] [dict get $device wmax] $model
    olive::length $cell $params l [dict get $device lmin] [dict get $device lmax] $model

    set fingers [olive::integer $cell $params fingers 1 64]
    if {$fingers % 2 && $fingers != 1} {
        olive::fail $cell "fingers = $fingers must be even or 1, because the pattern places fingers in mirrored pairs"
    }
    olive::integer $cell $params dummies 1 4
    set source [olive::choice $cell $params source {shared split}]
    set tie [olive::choice $cell $params tie {0 1}]
    set form [olive::choice $cell $params form {pair quad wells}]

    # Form rules
    if {[dict get $params w2] ne {}} {
        if {$form ne "quad"} {
            olive::fail $cell "w2 is the finger width of the cross-coupled devices of form quad, so it must stay empty for form $form"
        }
        olive::length $cell $params w2 [dict get $device wmin] [dict get $device wmax] $model
    }
    if {$form eq "quad" && $fingers == 1} {
        olive::fail $cell "form quad needs an even finger count to interleave its four devices, got fingers = 1"
    }
    if {$form eq "quad" && $source ne "shared"} {
        olive::fail $cell "form quad shares one source node, so source must be shared, got '$source'"
    }
    if {$form eq "wells"} {
        if {$type ne "pmos"} {
            olive::fail $cell "form wells puts each device in an NWell of its own, so type must be pmos, got '$type'"
        }
        if {$source ne "split"} {
            olive::fail $cell "form wells ties each NWell to its own source, so source must be split, got '$source'"
        }
        if {!$tie} {
            olive::fail $cell "form wells needs tie 1, because each well's tie is its device's bulk"
        }
    }

    # Dummy length and bus placement
    olive::dummy_length $cell $params $device
    set placement [olive::choice $cell $params buses {beside over}]
    if {$placement eq "over"} {
        set count [llength [lindex [buses $params] 0]]
        olive::over_fits $cell $params w $count
        if {[dict get $params w2] ne {}} {
            olive::over_fits $cell $params w2 $count
        }
    }
    return $params
}

# Devices of each form, with the nets of their drain, gate and source
proc olive::matched_pair::devices {params} {
    switch [dict get $params form] {
        quad {
            return {
                A1 {drain DA gate DA source S}
                B1 {drain DB gate DB source S}
                A2 {drain DA gate DB source S}
                B2 {drain DB gate DA source S}
            }
        }
        default {
            if {[dict get $params source] eq "shared"} {
                return {A {drain DA gate GA source S} B {drain DB gate GB source S}}
            }
            return {A {drain DA gate GA source SA} B {drain DB gate GB source SB}}
        }
    }
}

# Finger order along the row, dummies included
#
# Every form repeats a block that is its own mirror image, so each device's
# fingers share one centroid. Form wells cannot interleave across two wells, so
# it is only mirrored about the gap between them. A pair of single fingers
# cannot share a centroid, and is placed side by side.
proc olive::matched_pair::pattern {params} {
    set ends [lrepeat [dict get $params dummies] dummy]
    set half [expr {[dict get $params fingers] / 2}]
    set order {}
    switch [dict get $params form] {
        pair {
            if {[dict get $params fingers] == 1} {
                return [concat $ends {A B} $ends]
            }
            for {set i 0} {$i < $half} {incr i} {
                lappend order A B B A
            }
            return [concat $ends $order $ends]
        }
        quad {
            for {set i 0} {$i < $half} {incr i} {
                lappend order A1 B1 A2 B2 B2 A2 B1 A1
            }
            return [concat $ends $order $ends]
        }
        wells {
            set fingers [dict get $params fingers]
            return [concat $ends [lrepeat $fingers A] $ends gap $ends [lrepeat $fingers B] $ends]
        }
    }
}

proc olive::matched_pair::ports {params} {
    switch [dict get $params form] {
        quad {return {DA DB S B}}
        wells {return {DA DB GA GB SA SB}}
    }
    if {[dict get $params source] eq "shared"} {
        return {DA DB GA GB S B}
    }
    return {DA DB GA GB SA SB B}
}

# Finger width of one device
proc olive::matched_pair::width_of {params role} {
    if {[string match *2 $role] && [dict get $params w2] ne {}} {
        return [dict get $params w2]
    }
    return [dict get $params w]
}

# Intended netlist, the LVS reference of a sample cell
proc olive::matched_pair::netlist {name params} {
    set params [check $params]
    set model [dict get [olive::device [dict get $params type]] model]
    set fingers [dict get $params fingers]
    set length [dict get $params l]
    set wells [expr {[dict get $params form] eq "wells"}]
    set lines [list ".subckt $name [join [ports $params]]"]
    dict for {role nets} [devices $params] {
        set width [olive::snap [expr {[width_of $params $role] * $fingers}]]
        set bulk [expr {$wells ? [dict get $nets source] : "B"}]
        lappend lines "XM$role [dict get $nets drain] [dict get $nets gate] [dict get $nets source] $bulk $model w=${width}u l=${length}u ng=$fingers"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Bus nets above the row (nearest first) and below it
#
# The drains take the outer buses, each beside a bus of its own device or the
# shared source, so that both drains see the same coupling.
proc olive::matched_pair::buses {params} {
    switch [dict get $params form] {
        quad {return {{DA S DB} {GDA GDB}}}
        wells {return {{DA SA SB DB} {GA GB}}}
    }
    if {[dict get $params source] eq "shared"} {
        return {{DA S DB} {GA GB}}
    }
    return {{DA SA SB DB} {GA GB}}
}

# Paint the devices into the current cell with the lower left near x0, y0.
#
# Every finger is its own diffusion island from the kit's generator, with the
# gate contact below. Gates drop to Metal2 buses below the row, and the bulk
# rail runs along the bottom. With buses beside, drains and sources rise on
# Metal1 to Metal2 buses above the row. With buses over, those buses run across
# the fingers inside their width, and each contact stripe takes a via1 straight
# up to its bus. A dummy has its drain, gate and source strapped on Metal1
# straight down to the rail. Beside the port boxes, the result lists each
# device finger's drain and source stripes (role, two x and the y span).
proc olive::matched_pair::draw {params {x0 0} {y0 0}} {
    set params [check $params]
    set type [dict get $params type]
    set form [dict get $params form]
    set over [expr {[dict get $params buses] eq "over"}]
    set devices [devices $params]
    set order [pattern $params]
    lassign [buses $params] upper lower

    # Finger variants
    set fingers [dict create]
    set dummy_length [olive::dummy_length matched_pair $params [olive::device $type]]
    foreach role [concat dummy [dict keys $devices]] {
        set width [width_of $params [expr {$role eq "dummy" ? "A" : $role}]]
        set length [expr {$role eq "dummy" ? $dummy_length : [dict get $params l]}]
        dict set fingers $role [olive::finger_cell $type $width $length]
    }
    set tallest -1e9
    set lowest 1e9
    set poly_top -1e9
    dict for {role finger} $fingers {
        set tallest [expr {max($tallest, [lindex [dict get $finger contacts] 3])}]
        set lowest [expr {min($lowest, [lindex [dict get $finger gate_pad] 1])}]
        set poly_top [expr {max($poly_top, [lindex [dict get $finger poly] 3])}]
    }

    # Row geometry
    set stripe 0.13
    set bus_width 0.30
    set bus_pitch 0.60
    set spacing 0.21

    # Two NWells of different nets keep 1.80 um apart (NW.b1), each 0.62 um past its tie (NW.e1).
    # The tie reaches 0.30 um past the fingers, or in form wells, where it closes into
    # a ring round each well, 0.40 um of clearance and a 0.50 um strip.
    set wells [expr {$form eq "wells"}]
    set ring_clearance 0.40
    set ring_width 0.50
    set reach [expr {$wells ? $ring_clearance + $ring_width : 0.30}]
    set gap [expr {2 * ($reach + 0.62) + 1.80 + 0.01}]
    set top_y [expr {$tallest + 0.40}]
    set gate_y [expr {$lowest - 0.40}]
    set rail_height [expr {[dict get $params tie] ? 0.50 : 0.30}]
    set rail_y [expr {$gate_y - [llength $lower] * $bus_pitch - 0.10}]
    set origin_y [expr {$y0 - ($rail_y - $rail_height) + ($type eq "pmos" ? 1.12 : 0.5)}]

    # Place the slots one after another, since a short dummy is narrower than a device finger
    set segments {}
    set places {}
    set start {}
    set edge {}
    set step $spacing
    foreach role $order {
        if {$role eq "gap"} {
            lappend segments [list $start $edge]
            set start {}
            set step $gap
            continue
        }
        lassign [dict get $fingers $role diffusion] fx1 - fx2 -
        if {$edge eq {}} {
            set x [expr {$x0 - $fx1 + 0.5}]
        } else {
            set x [expr {$edge + $step - $fx1}]
        }
        if {$start eq {}} {
            set start [expr {$x + $fx1}]
        }
        lappend places [list $role $x [llength $segments]]
        set edge [expr {$x + $fx2}]
        set step $spacing
    }
    lappend segments [list $start $edge]
    set left [expr {[lindex $segments 0 0] - 0.30}]
    set right [expr {[lindex $segments end 1] + 0.30}]

    # Ends of the row carry the straps that join a bus to another bus or to the rail
    set links {}
    switch $form {
        quad {set links {{GDB DB left} {GDA DA right}}}
        wells {set links {{rail0 SA left} {rail1 SB right}}}
    }
    set bus_left $left
    set bus_right $right
    if {$links ne {}} {
        set bus_left [expr {$left - 0.65}]
        set bus_right [expr {$right + 0.65}]
    }

    # Heights of the buses above the row, or over it
    set bus_y [dict create]
    if {$over} {
        set low -1e9
        set high 1e9
        foreach role [dict keys $devices] {
            lassign [dict get $fingers $role contacts] - cy1 - cy2
            set low [expr {max($low, $cy1 + 0.145)}]
            set high [expr {min($high, $cy2 - 0.145)}]
        }
        foreach net $upper y [olive::over_levels $low $high [llength $upper]] {
            dict set bus_y $net [expr {$origin_y + $y}]
        }
    } else {
        set index 0
        foreach net $upper {
            dict set bus_y $net [expr {$origin_y + $top_y + $index * $bus_pitch + $bus_width / 2}]
            incr index
        }
    }
    set index 0
    foreach net $lower {
        dict set bus_y $net [expr {$origin_y + $gate_y - $index * $bus_pitch - $bus_width / 2}]
        incr index
    }

    # Buses
    set boxes [dict create]
    foreach net [concat $upper $lower] {
        set y [dict get $bus_y $net]
        set box [list $bus_left [expr {$y - $bus_width / 2}] $bus_right [expr {$y + $bus_width / 2}]]
        olive::rect m2 {*}$box
        dict set boxes $net $box
    }

    # Top of a well's ring, clear of the fingers, their poly and any bus above them
    set ring_y -1e9
    dict for {role finger} $fingers {
        set ring_y [expr {max($ring_y, [lindex [dict get $finger diffusion] 3] + $ring_clearance,
                              [lindex [dict get $finger poly] 3] + 0.30)}]
    }
    set ring_y [expr {$origin_y + $ring_y}]
    if {!$over && $upper ne {}} {
        set ring_y [expr {max($ring_y, [dict get $bus_y [lindex $upper end]] + $bus_width / 2 + 0.30)}]
    }

    # Bulk rails, one a segment, with tie diffusion when asked
    set rail_top [expr {$origin_y + $rail_y}]
    set rail_bottom [expr {$rail_top - $rail_height}]
    set index 0
    foreach segment $segments {
        lassign $segment start end
        set box [list [expr {$start - $reach}] $rail_bottom [expr {$end + $reach}] $rail_top]
        if {[dict get $params tie]} {
            olive::tie_strip $type {*}$box
        } else {
            olive::rect m1 {*}$box
        }
        dict set boxes rail$index $box

        # Close the tie of each well into a ring, so that its PMOS lie inside an ntap ring of their own well
        lassign $box bx1 by1 bx2 by2
        set tie_top $by2
        if {$wells} {
            set tie_top [expr {$ring_y + $ring_width}]
            olive::tie_strip $type $bx1 $ring_y $bx2 $tie_top
            olive::tie_strip $type $bx1 $by1 [expr {$bx1 + $ring_width}] $tie_top
            olive::tie_strip $type [expr {$bx2 - $ring_width}] $by1 $bx2 $tie_top
        }

        # NWell over the segment, tie included
        if {$type eq "pmos"} {
            set well_top [expr {$tie_top + 0.62}]
            dict for {role finger} $fingers {
                set well_top [expr {max($well_top, $origin_y + [lindex [dict get $finger diffusion] 3] + 0.62)}]
            }
            set well [list [expr {$bx1 - 0.62}] [expr {$by1 - 0.62}] [expr {$bx2 + 0.62}] $well_top]
            olive::rect nwell {*}$well
            dict set boxes well$index $well
        }
        incr index
    }
    if {$form ne "wells"} {
        dict set boxes B [dict get $boxes rail0]
    }

    # Fingers and their straps
    set stripes {}
    foreach place $places {
        lassign $place role x segment
        set finger [dict get $fingers $role]
        lassign [dict get $finger contacts] cx1 cy1 cx2 cy2
        lassign [dict get $finger gate_pad] gx1 gy1 gx2 gy2
        olive::place [dict get $finger name] $x $origin_y
        set stripe_left [expr {$x + $cx1 + 0.08}]
        set stripe_right [expr {$x + $cx2 - 0.08}]
        set gate [expr {$x + ($gx1 + $gx2) / 2}]

        if {$role eq "dummy"} {
            olive::rect m1 [expr {$stripe_left - $stripe}] $rail_top [expr {$stripe_right + $stripe}] \
                [expr {$origin_y + $cy2}]
            continue
        }

        lappend stripes [list $role $stripe_left $stripe_right [expr {$origin_y + $cy1}] [expr {$origin_y + $cy2}]]

        # Mirror the right-hand well, so the two wells are images of each other
        set nets [dict get $devices $role]
        set drain $stripe_left
        set source $stripe_right
        if {$form eq "wells" && $segment == 1} {
            set drain $stripe_right
            set source $stripe_left
        }
        foreach {x_strap net} [list $drain [dict get $nets drain] $source [dict get $nets source]] {
            set y [dict get $bus_y $net]
            if {!$over} {
                olive::rect m1 [expr {$x_strap - $stripe}] [expr {$origin_y + $cy1}] \
                    [expr {$x_strap + $stripe}] [expr {$y + $bus_width / 2}]
            }
            olive::via1 $x_strap $y
        }
        set gate_net [expr {$form eq "quad" ? "G[dict get $nets gate]" : [dict get $nets gate]}]
        set y [dict get $bus_y $gate_net]
        olive::rect m1 [expr {$gate - 0.15}] [expr {$y - $bus_width / 2}] \
            [expr {$gate + 0.15}] [expr {$origin_y + $gy2}]
        olive::via1 $gate $y
    }

    # Straps at the row ends
    foreach link $links {
        lassign $link from to side
        set x [expr {$side eq "left" ? $bus_left + 0.15 : $bus_right - 0.15}]
        set y_to [dict get $bus_y $to]
        if {[string match rail* $from]} {
            set y_from [expr {($rail_top + $rail_bottom) / 2}]
            lassign [dict get $boxes $from] bx1 by1 bx2 by2
            set reach [expr {$side eq "left" ? $bx1 : $bx2}]
            olive::rect m1 [expr {min($x, $reach) - 0.15}] $rail_bottom [expr {max($x, $reach) + 0.15}] $rail_top
        } else {
            set y_from [dict get $bus_y $from]
            olive::via1 $x $y_from
        }
        olive::rect m1 [expr {$x - 0.15}] [expr {min($y_from, $y_to) - 0.15}] \
            [expr {$x + 0.15}] [expr {max($y_from, $y_to) + 0.15}]
        olive::via1 $x $y_to
    }

    # Port labels
    foreach net [ports $params] {
        set layer [expr {$net eq "B" ? "m1" : "m2"}]
        olive::pin $net $layer {*}[dict get $boxes $net]
    }

    # Outline, wells included
    set top [lindex [dict get $boxes [lindex $upper end]] 3]
    if {$over} {
        set top [expr {$origin_y + $poly_top}]
    }
    set outer [list $bus_left $rail_bottom $bus_right $top]
    dict for {key box} $boxes {
        if {[string match well* $key]} {
            set outer [list [expr {min([lindex $outer 0], [lindex $box 0])}] \
                [expr {min([lindex $outer 1], [lindex $box 1])}] \
                [expr {max([lindex $outer 2], [lindex $box 2])}] \
                [expr {max([lindex $outer 3], [lindex $box 3])}]]
        }
    }
    dict set boxes bbox $outer
    dict set boxes fingers $stripes
    return $boxes
}
