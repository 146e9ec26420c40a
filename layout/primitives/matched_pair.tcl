# Matched pair primitive

namespace eval olive::matched_pair {}

proc olive::matched_pair::defaults {} {
    return {type nmos w 2.0 l 1.0 fingers 2 dummies 1 source shared tie 1 form pair}
}

proc olive::matched_pair::check {params} {
    set cell matched_pair
    olive::require_keys $cell [defaults] $params

    set type [olive::choice $cell $params type {nmos pmos}]
    set device [olive::device $type]
    set model [dict get $device model]
    olive::length $cell $params w [dict get $device wmin] [dict get $device wmax] $model
    olive::length $cell $params l [dict get $device lmin] [dict get $device lmax] $model

    set fingers [olive::integer $cell $params fingers 2 64]
    if {$fingers % 2} {
        olive::fail $cell "fingers = $fingers must be even, because the ABBA pattern places two per device"
    }
    olive::integer $cell $params dummies 1 4
    olive::choice $cell $params source {shared split}
    olive::choice $cell $params tie {0 1}
    olive::choice $cell $params form {pair}
    return $params
}

# Finger order along the row, dummies included (A, B or dummy)
proc olive::matched_pair::pattern {params} {
    set order [lrepeat [dict get $params dummies] dummy]
    for {set i 0} {$i < [dict get $params fingers] / 2} {incr i} {
        lappend order A B B A
    }
    return [concat $order [lrepeat [dict get $params dummies] dummy]]
}

# Nets of the buses above the row (nearest first) and below it
proc olive::matched_pair::upper_nets {params} {
    if {[dict get $params source] eq "shared"} {
        return {S DA DB}
    }
    return {SA SB DA DB}
}

proc olive::matched_pair::ports {params} {
    set sources [expr {[dict get $params source] eq "shared" ? {S} : {SA SB}}]
    return [concat {DA DB GA GB} $sources B]
}

# Intended netlist, the LVS reference of a sample cell
proc olive::matched_pair::netlist {name params} {
    set params [check $params]
    set model [dict get [olive::device [dict get $params type]] model]
    set width [olive::snap [expr {[dict get $params w] * [dict get $params fingers]}]]
    set length [dict get $params l]
    set fingers [dict get $params fingers]
    set shared [expr {[dict get $params source] eq "shared"}]
    set lines [list ".subckt $name [join [ports $params]]"]
    foreach device {A B} {
        set source [expr {$shared ? "S" : "S$device"}]
        lappend lines "XM$device D$device G$device $source B $model w=${width}u l=${length}u ng=$fingers"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Paint the pair into the current cell with its lower left near x0, y0.
#
# Every finger is its own diffusion island from the kit's generator, with the
# drain on the left and the gate contact below. Drains and sources rise on
# Metal1 to Metal2 buses above the row, gates drop to Metal2 buses below it,
# and the bulk tie runs along the bottom. A dummy has its drain, gate and
# source strapped on Metal1 straight down to the bulk rail.
proc olive::matched_pair::draw {params {x0 0} {y0 0}} {
    set params [check $params]
    set type [dict get $params type]
    set finger [olive::finger_cell $type [dict get $params w] [dict get $params l]]
    lassign [dict get $finger diffusion] dx1 dy1 dx2 dy2
    lassign [dict get $finger contacts] cx1 cy1 cx2 cy2
    lassign [dict get $finger gate_pad] gx1 gy1 gx2 gy2

    # Row geometry
    set pitch [expr {($dx2 - $dx1) + 0.21}]
    set stripe 0.13
    set drain_x [expr {$cx1 + 0.08}]
    set source_x [expr {$cx2 - 0.08}]
    set bus_width 0.30
    set bus_pitch 0.60
    set order [pattern $params]
    set count [llength $order]
    set origin_x [expr {$x0 - $dx1 + 0.5}]

    set upper [upper_nets $params]
    set lower {GA GB}
    set top_y [expr {$cy2 + 0.40}]
    set gate_y [expr {$gy1 - 0.40}]
    set rail_y [expr {$gate_y - [llength $lower] * $bus_pitch - 0.10}]
    set rail_height [expr {[dict get $params tie] ? 0.50 : 0.30}]
    set origin_y [expr {$y0 - ($rail_y - $rail_height) + 0.5}]

    set left [expr {$origin_x + $dx1 - 0.30}]
    set right [expr {$origin_x + ($count - 1) * $pitch + $dx2 + 0.30}]
    set boxes [dict create]

    # Buses above and below the row
    set index 0
    foreach net $upper {
        set y [expr {$origin_y + $top_y + $index * $bus_pitch + $bus_width / 2}]
        dict set bus_y $net $y
        olive::rect m2 $left [expr {$y - $bus_width / 2}] $right [expr {$y + $bus_width / 2}]
        dict set boxes $net [list $left [expr {$y - $bus_width / 2}] $right [expr {$y + $bus_width / 2}]]
        incr index
    }
    set index 0
    foreach net $lower {
        set y [expr {$origin_y + $gate_y - $index * $bus_pitch - $bus_width / 2}]
        dict set bus_y $net $y
        olive::rect m2 $left [expr {$y - $bus_width / 2}] $right [expr {$y + $bus_width / 2}]
        dict set boxes $net [list $left [expr {$y - $bus_width / 2}] $right [expr {$y + $bus_width / 2}]]
        incr index
    }

    # Bulk rail, with its tie diffusion when asked
    set rail_top [expr {$origin_y + $rail_y}]
    set rail_bottom [expr {$rail_top - $rail_height}]
    olive::rect m1 $left $rail_bottom $right $rail_top
    if {[dict get $params tie]} {
        set tie [expr {$type eq "nmos" ? "hvpsd" : "hvnsd"}]
        set tie_contact [expr {$type eq "nmos" ? "hvpsc" : "hvnsc"}]
        olive::rect $tie $left $rail_bottom $right $rail_top
        olive::rect $tie_contact [expr {$left + 0.07}] [expr {$rail_bottom + 0.07}] \
            [expr {$right - 0.07}] [expr {$rail_top - 0.07}]
    }
    dict set boxes B [list $left $rail_bottom $right $rail_top]

    # Fingers and their straps
    set shared [expr {[dict get $params source] eq "shared"}]
    for {set slot 0} {$slot < $count} {incr slot} {
        set role [lindex $order $slot]
        set x [expr {$origin_x + $slot * $pitch}]
        olive::place [dict get $finger name] $x $origin_y
        set drain [expr {$x + $drain_x}]
        set source [expr {$x + $source_x}]
        set gate [expr {$x + ($gx1 + $gx2) / 2}]

        if {$role eq "dummy"} {
            olive::rect m1 [expr {$drain - $stripe}] $rail_top [expr {$source + $stripe}] \
                [expr {$origin_y + $cy2}]
            continue
        }

        set source_net [expr {$shared ? "S" : "S$role"}]
        foreach {x_strap net} [list $drain D$role $source $source_net] {
            set y [dict get $bus_y $net]
            olive::rect m1 [expr {$x_strap - $stripe}] [expr {$origin_y + $cy1}] \
                [expr {$x_strap + $stripe}] [expr {$y + $bus_width / 2}]
            olive::via1 $x_strap $y
        }
        set y [dict get $bus_y G$role]
        olive::rect m1 [expr {$gate - 0.15}] [expr {$y - $bus_width / 2}] \
            [expr {$gate + 0.15}] [expr {$origin_y + $gy2}]
        olive::via1 $gate $y
    }

    # NWell over the whole pair, tie included
    if {$type eq "pmos"} {
        olive::rect nwell [expr {$left - 0.62}] [expr {$rail_bottom - 0.62}] \
            [expr {$right + 0.62}] [expr {$origin_y + $dy2 + 0.62}]
    }

    # Port labels
    foreach net [ports $params] {
        set layer [expr {$net eq "B" ? "m1" : "m2"}]
        olive::pin $net $layer {*}[dict get $boxes $net]
    }

    set top [expr {[lindex [dict get $boxes [lindex $upper end]] 3]}]
    set bottom [expr {$type eq "pmos" ? $rail_bottom - 0.62 : $rail_bottom}]
    set outer_left [expr {$type eq "pmos" ? $left - 0.62 : $left}]
    set outer_right [expr {$type eq "pmos" ? $right + 0.62 : $right}]
    set outer_top [expr {$type eq "pmos" ? max($top, $origin_y + $dy2 + 0.62) : $top}]
    dict set boxes bbox [list $outer_left $bottom $outer_right $outer_top]
    return $boxes
}
