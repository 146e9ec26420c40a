# Current mirror primitive

namespace eval olive::mirror {
    variable max_fingers 64
    variable max_outputs 8
    variable max_row 128
}

proc olive::mirror::defaults {} {
    return {type nmos w 2.0 l 2.0 input_fingers 2 output_fingers {4} cascode 0 cascode_l 1.0
        dummies 1 tie 1 ring none buses beside dummy_l {}}
}

proc olive::mirror::check {params} {
    variable max_fingers
    variable max_outputs
    variable max_row
    set cell mirror
    set params [olive::require_keys $cell [defaults] $params {buses dummy_l}]

    # Device and sizes
    set type [olive::choice $cell $params type {nmos pmos}]
    set device [olive::device $type]
    set model [dict get $device model]
    foreach key {w l cascode_l} {
        set limit [expr {$key eq "w" ? "w" : "l"}]
        olive::length $cell $params $key [dict get $device ${limit}min] [dict get $device ${limit}max] $model
    }

    # Finger counts
    set counts [list [olive::count $cell input_fingers [dict get $params input_fingers] 1 $max_fingers]]
    set outputs [dict get $params output_fingers]
    if {[catch {llength $outputs} size]} {
        olive::fail $cell "output_fingers must be a list of whole numbers, got '$outputs'"
    }
    if {$size < 1} {
        olive::fail $cell "output_fingers must hold at least one output, got '$outputs'"
    }
    if {$size > $max_outputs} {
        olive::fail $cell "output_fingers holds $size outputs, above the maximum $max_outputs"
    }
    set index 0
    foreach value $outputs {
        incr index
        lappend counts [olive::count $cell "output_fingers entry $index" $value 1 $max_fingers]
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total > $max_row} {
        olive::fail $cell "the row holds $total fingers, above the maximum $max_row"
    }

    # A symmetric row has room for one device with an odd count, at its centre.
    set odd [lmap value $counts {expr {$value % 2 ? $value : [continue]}}]
    if {[llength $odd] > 1} {
        olive::fail $cell "input_fingers and output_fingers hold [llength $odd] odd counts ([join $odd {, }]),\
            but a common-centroid row allows at most 1, because only the centre slot is unpaired"
    }

    # Options
    set cascode [olive::choice $cell $params cascode {0 1}]
    olive::integer $cell $params dummies 1 4
    olive::choice $cell $params tie {0 1}
    set rings [expr {$type eq "nmos" ? {none ptap} : {none ntap}}]
    set ring [dict get $params ring]
    if {$ring ni $rings} {
        olive::fail $cell "ring must be one of [join $rings {, }] for $model, got '$ring'"
    }

    # Dummy length and bus placement, for the mirror without cascode
    olive::dummy_length $cell $params $device
    set placement [olive::choice $cell $params buses {beside over}]
    if {$cascode && [dict get $params dummy_l] ne {}} {
        olive::fail $cell "dummy_l must stay empty for cascode 1, because the cascode row keeps full-length dummies"
    }
    if {$placement eq "over"} {
        if {$cascode} {
            olive::fail $cell "buses over needs cascode 0, because the cascode row drops into the channel above the bottom row"
        }
        olive::over_fits $cell $params w [expr {1 + [dict size [devices $params]]}]
    }
    return $params
}

# Devices and their finger counts, the input first
proc olive::mirror::devices {params} {
    set devices [list IN [dict get $params input_fingers]]
    set index 0
    foreach count [dict get $params output_fingers] {
        incr index
        lappend devices OUT$index $count
    }
    return $devices
}

# Finger order along the row, dummies included (IN, OUT1 to OUTn or dummy)
#
# The row is a palindrome, so the centroid of every device sits exactly at the
# row centre. Each device puts half of its fingers into the left half, spread
# evenly over it, and the one odd count takes the centre slot.
proc olive::mirror::pattern {params} {
    set devices [devices $params]
    set half_size 0
    dict for {device count} $devices {
        incr half_size [expr {$count / 2}]
    }

    set slots {}
    set centre {}
    set rank 0
    dict for {device count} $devices {
        set share [expr {$count / 2}]
        for {set k 0} {$k < $share} {incr k} {
            lappend slots [list [expr {($k + 0.5) * $half_size / $share}] $rank $device]
        }
        if {$count % 2} {
            lappend centre $device
        }
        incr rank
    }

    # Sort by position, and by device where two positions tie
    set slots [lsort -real -index 0 [lsort -integer -index 1 $slots]]
    set half [lmap slot $slots {lindex $slot 2}]
    set ends [lrepeat [dict get $params dummies] dummy]
    return [concat $ends $half $centre [lreverse $half] $ends]
}

proc olive::mirror::ports {params} {
    set ports [list IN]
    foreach {device count} [lrange [devices $params] 2 end] {
        lappend ports $device
    }
    if {[dict get $params cascode]} {
        lappend ports CG
    }
    return [concat $ports S B]
}

# Intended netlist, the LVS reference of a sample cell
proc olive::mirror::netlist {name params} {
    set params [check $params]
    set model [dict get [olive::device [dict get $params type]] model]
    set length [olive::snap [dict get $params l]]
    set cascode_length [olive::snap [dict get $params cascode_l]]
    set lines [list ".subckt $name [join [ports $params]]"]
    dict for {device count} [devices $params] {
        set width [olive::snap [expr {[dict get $params w] * $count}]]
        if {[dict get $params cascode]} {
            set middle ${device}_MID
            lappend lines "XM$device $middle IN S B $model w=${width}u l=${length}u ng=$count"
            lappend lines "XC$device $device CG $middle B $model w=${width}u l=${cascode_length}u ng=$count"
        } else {
            lappend lines "XM$device $device IN S B $model w=${width}u l=${length}u ng=$count"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

proc olive::mirror::bus {boxes net x1 x2 y} {
    set box [list $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]]
    olive::rect m2 {*}$box
    return [dict set boxes $net $box]
}

proc olive::mirror::rail {type tie x1 y1 x2 y2} {
    if {$tie} {
        olive::tie_strip $type $x1 $y1 $x2 $y2
    } else {
        olive::rect m1 $x1 $y1 $x2 $y2
    }
}

# Paint the mirror into the current cell with its lower left at x0, y0.
#
# Every finger is its own diffusion island from the kit's generator, with the
# drain on the left and the gate contact below. The bottom row sits on the bulk
# rail with the IN gate bus between them, and its drains and sources rise to
# Metal2 buses above it. With buses over, those buses run across the fingers
# inside their width instead, and each contact stripe takes a via1 straight up
# to its bus. With cascode on, the cascode row is placed upside down above the
# buses, so that its drains and sources drop into the same channel and its
# gates rise to CG under a second bulk rail. Both rows keep one finger order,
# and each branch has a middle bus (IN_MID, OUT1_MID and so on) in the channel
# between its bottom drains and its cascode sources. A Metal1 link at the right
# end joins the IN gate bus to the IN drain bus, and one at the left end joins
# the two rails.
proc olive::mirror::draw {params {x0 0} {y0 0}} {
    set params [check $params]
    set type [dict get $params type]
    set cascode [dict get $params cascode]
    set tie [dict get $params tie]
    set over [expr {[dict get $params buses] eq "over"}]
    set lower [olive::finger_cell $type [dict get $params w] [dict get $params l]]
    set dummy [olive::finger_cell $type [dict get $params w] \
        [olive::dummy_length mirror $params [olive::device $type]]]
    if {$cascode} {
        set upper [olive::finger_cell $type [dict get $params w] [dict get $params cascode_l]]
    }

    # Row geometry, both rows on one slot width
    set stripe 0.13
    set half_bus 0.15
    set bus_pitch 0.60
    set clear 0.40
    set half_width [lindex [dict get $lower diffusion] 2]
    if {$cascode} {
        set half_width [expr {max($half_width, [lindex [dict get $upper diffusion] 2])}]
    }
    set dummy_half [expr {$cascode ? $half_width : [lindex [dict get $dummy diffusion] 2]}]
    set order [pattern $params]
    set count [llength $order]

    # Place the slots one after another, since a short dummy is narrower than a device finger
    #
    # The links at the row ends keep 0.6 um from the dummy straps, because a
    # strap over a finger wider than 10 um is wide metal under M1.f.
    set slots {}
    set edge [expr {$x0 + 1.10}]
    foreach role $order {
        set half [expr {$role eq "dummy" ? $dummy_half : $half_width}]
        set x [expr {$edge + $half}]
        lappend slots $x
        set edge [expr {$x + $half + 0.21}]
    }
    set left $x0
    set right [expr {[lindex $slots end] + $dummy_half + 1.10}]
    set link_right [expr {[lindex $slots end] + $dummy_half + 0.80}]
    set link_left [expr {[lindex $slots 0] - $dummy_half - 0.80}]

    # Heights from the bottom rail up
    lassign [dict get $lower contacts] - cy1 - cy2
    lassign [dict get $lower gate_pad] - gy1 - gy2
    set rail_height [expr {$tie ? 0.50 : 0.30}]
    set rail_top [expr {$y0 + $rail_height}]
    set gate_y [expr {$rail_top + $clear + $half_bus}]
    set lower_y [expr {$gate_y + $half_bus + $clear - min($gy1, [lindex [dict get $dummy gate_pad] 1])}]
    set branches [dict keys [devices $params]]
    set channel [list S]
    if {$cascode} {
        set channel [concat $channel [lmap branch $branches {string cat $branch _MID}]]
    }
    set channel [concat $channel $branches]

    # Two outputs take the outer buses, each beside a quiet one (IN or S), so that both see the same coupling
    if {!$cascode && [llength $branches] == 3} {
        set channel {OUT1 IN S OUT2}
    }
    if {$over} {
        set low [expr {$lower_y + $cy1 + 0.145}]
        set high [expr {$lower_y + $cy2 - 0.145}]
        foreach net $channel y [olive::over_levels $low $high [llength $channel]] {
            dict set bus_y $net $y
        }
        set poly_top [expr {max([lindex [dict get $lower poly] 3], [lindex [dict get $dummy poly] 3])}]
        set top [expr {$lower_y + $poly_top}]
    } else {
        set index 0
        foreach net $channel {
            set y [expr {$lower_y + $cy2 + $clear + $index * $bus_pitch + $half_bus}]
            dict set bus_y $net $y
            incr index
        }
        set top [expr {$y + $half_bus}]
    }
    if {$cascode} {
        lassign [dict get $upper contacts] jx1 ky1 jx2 ky2
        lassign [dict get $upper gate_pad] hx1 hy1 hx2 hy2
        set upper_y [expr {$top + $clear + $ky2}]
        set cg_y [expr {$upper_y - $hy1 + $clear + $half_bus}]
        set top_rail [expr {$cg_y + $half_bus + $clear}]
        set top [expr {$top_rail + $rail_height}]
    }

    # Buses
    set boxes [dict create]
    set boxes [bus $boxes IN_GATE $left $right $gate_y]
    dict for {net y} $bus_y {
        set boxes [bus $boxes $net $left $right $y]
    }
    if {$cascode} {
        set boxes [bus $boxes CG $left $right $cg_y]
    }

    # Bulk rails, and the link between them
    rail $type $tie $left $y0 $right $rail_top
    dict set boxes B [list $left $y0 $right $rail_top]
    set rails [list [list $y0 $rail_top]]
    if {$cascode} {
        rail $type $tie $left $top_rail $right $top
        lappend rails [list $top_rail $top]
        olive::rect m1 [expr {$link_left - 0.15}] $y0 [expr {$link_left + 0.15}] $top
    }

    # Diode link from the IN gate bus to the IN drain bus
    set in_y [dict get $bus_y IN]
    olive::rect m1 [expr {$link_right - 0.15}] [expr {$gate_y - $half_bus}] \
        [expr {$link_right + 0.15}] [expr {$in_y + $half_bus}]
    olive::via1 $link_right $gate_y
    olive::via1 $link_right $in_y

    # Bottom row
    for {set slot 0} {$slot < $count} {incr slot} {
        set role [lindex $order $slot]
        set x [lindex $slots $slot]
        set finger [expr {$role eq "dummy" ? $dummy : $lower}]
        lassign [dict get $finger contacts] kx1 - kx2 -
        lassign [dict get $finger gate_pad] gx1 - gx2 -
        olive::place [dict get $finger name] $x $lower_y
        set drain [expr {$x + $kx1 + 0.08}]
        set source [expr {$x + $kx2 - 0.08}]
        set gate [expr {$x + ($gx1 + $gx2) / 2}]

        if {$role eq "dummy"} {
            olive::rect m1 [expr {$drain - $stripe}] $rail_top [expr {$source + $stripe}] [expr {$lower_y + $cy2}]
            continue
        }

        # Source to S, and drain to its own bus or to the middle bus of its branch
        set drain_net [expr {$cascode ? "${role}_MID" : $role}]
        foreach {x_strap net} [list $source S $drain $drain_net] {
            set y [dict get $bus_y $net]
            if {!$over} {
                olive::rect m1 [expr {$x_strap - $stripe}] [expr {$lower_y + $cy1}] \
                    [expr {$x_strap + $stripe}] [expr {$y + $half_bus}]
            }
            olive::via1 $x_strap $y
        }

        # Gate down to IN
        olive::rect m1 [expr {$gate - 0.15}] [expr {$gate_y - $half_bus}] [expr {$gate + 0.15}] [expr {$lower_y + $gy2}]
        olive::via1 $gate $gate_y
    }

    # Cascode row, upside down
    if {$cascode} {
        for {set slot 0} {$slot < $count} {incr slot} {
            set role [lindex $order $slot]
            set x [lindex $slots $slot]
            olive::place [dict get $upper name] $x $upper_y v
            set drain [expr {$x + $jx1 + 0.08}]
            set source [expr {$x + $jx2 - 0.08}]
            set gate [expr {$x + ($hx1 + $hx2) / 2}]
            set contact_bottom [expr {$upper_y - $ky2}]
            set contact_top [expr {$upper_y - $ky1}]

            if {$role eq "dummy"} {
                olive::rect m1 [expr {$drain - $stripe}] $contact_bottom [expr {$source + $stripe}] $top_rail
                continue
            }

            # Source down to the middle bus of its branch, and drain down to its own bus
            foreach {x_strap net} [list $source ${role}_MID $drain $role] {
                set y [dict get $bus_y $net]
                olive::rect m1 [expr {$x_strap - $stripe}] [expr {$y - $half_bus}] \
                    [expr {$x_strap + $stripe}] $contact_top
                olive::via1 $x_strap $y
            }

            # Gate up to CG
            olive::rect m1 [expr {$gate - 0.15}] [expr {$upper_y - $hy2}] [expr {$gate + 0.15}] [expr {$cg_y + $half_bus}]
            olive::via1 $gate $cg_y
        }
    }

    # NWell over the whole mirror, ties included
    #
    # With buses over, the well ends 0.62 um past the diffusion (NW.c1), which
    # also covers the poly end caps and the well of each finger cell.
    set bbox [list $left $y0 $right $top]
    if {$type eq "pmos"} {
        set well_top [expr {$top + 0.62}]
        if {$over} {
            set well_top [expr {$lower_y + [lindex [dict get $lower diffusion] 3] + 0.62}]
        }
        set bbox [list [expr {$left - 0.62}] [expr {$y0 - 0.62}] [expr {$right + 0.62}] $well_top]
        olive::rect nwell {*}$bbox
    }

    # Guard ring, strapped to each end of each rail
    if {[dict get $params ring] ne "none"} {
        set clearance 0.50
        lassign $bbox bx1 by1 bx2 by2
        set inner [lmap value [list [expr {$bx1 - $clearance}] [expr {$by1 - $clearance}] \
                                   [expr {$bx2 + $clearance}] [expr {$by2 + $clearance}]] {olive::snap $value}]
        set ring [olive::guard_ring::draw [dict merge [olive::guard_ring::defaults] \
            [list type [dict get $params ring] inner $inner net B]]]
        foreach span $rails {
            lassign $span ry1 ry2
            olive::rect m1 [lindex $inner 0] $ry1 $left $ry2
            olive::rect m1 $right $ry1 [lindex $inner 2] $ry2
        }
        set bbox [dict get $ring bbox]
    }

    # Port labels
    set result [dict create]
    foreach net [ports $params] {
        set layer [expr {$net eq "B" ? "m1" : "m2"}]
        olive::pin $net $layer {*}[dict get $boxes $net]
        dict set result $net [dict get $boxes $net]
    }
    return [dict set result bbox $bbox]
}
