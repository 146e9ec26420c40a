# MOS capacitor array primitive

namespace eval olive::moscap_array {
    # A side from 5 um to 20 um keeps the model's gate capacitance per area
    # within 2 % of the 10 um unit's. The kit's hv model card is valid up to
    # 10 um of finger width and length, so a longer side is drawn as four
    # square fingers of half the side.
    variable side_min 5.0
    variable side_max 20.0
    variable finger_max 10.0
    variable lub_limit 20.0

    # Drawing of one finger by sg13g2::sg13_hv_nmos_draw with topc 1 and botc 0,
    # about its centre: the diffusion reaches 0.34 um past the outer gates, and
    # 0.38 um between two gates; it is offset 0.095 um below the poly's centre,
    # which reaches 0.275 um past the diffusion's width at both ends. Each gate
    # contact lies 0.045 um to 0.205 um above the width's half, 0.07 um inside
    # its gate's ends, and each 0.16 um contact stripe runs from 0.025 um below
    # the width to 0.165 um short of its top.
    variable kit {
        end_diffusion 0.34
        shared_diffusion 0.38
        diffusion_offset 0.095
        poly_reach 0.275
        pad_low 0.045
        pad_high 0.205
        pad_inset 0.07
        contact 0.16
        contact_reach 0.025
        contact_top 0.165
    }

    # Spacing of the array's own parts
    variable space {
        unit 0.30
        pads 0.60
        rail 0.50
        rail_clear 0.30
        ring_clear 0.50
        side_clear 1.00
        ring_width 0.50
        bus 0.30
        spine 0.40
        via_pitch 1.00
    }
}

proc olive::moscap_array::defaults {} {
    return {side 10.0 columns 4 rows 1}
}

proc olive::moscap_array::kit {name} {
    variable kit
    return [dict get $kit $name]
}

proc olive::moscap_array::space {name} {
    variable space
    return [dict get $space $name]
}

proc olive::moscap_array::fingers {side} {
    variable finger_max
    return [expr {$side > $finger_max + 1e-9 ? 4 : 1}]
}

# Width and length of each finger, which is square
proc olive::moscap_array::finger {side} {
    return [olive::snap [expr {[fingers $side] == 1 ? $side : $side / 2.0}]]
}

proc olive::moscap_array::check {params} {
    variable side_min
    variable side_max
    variable finger_max
    variable lub_limit
    set cell moscap_array
    olive::require_keys $cell [defaults] $params

    # Unit side, on a grid whose half falls on the kit's grid for every finger
    set side [olive::length $cell $params side $side_min $side_max \
        "a unit within 2 % of the 10 um unit's capacitance per area"]
    if {[fingers $side] == 1} {
        set step 0.01
        set drawing "a unit of one finger, which the generator draws about its centre"
    } else {
        set step 0.02
        set drawing "a side above $finger_max um, which is drawn as four fingers of half the side, each about its centre"
    }
    set steps [expr {$side / $step}]
    if {abs($steps - round($steps)) > 1e-6} {
        olive::fail $cell "side = $side um is off the $step um grid of $drawing"
    }

    set rows [olive::integer $cell $params rows 1 16]
    set columns [olive::integer $cell $params columns 1 128]

    # Farthest N+ Activ from the ring
    set distance [lub [geometry $params]]
    if {$distance > $lub_limit + 1e-9} {
        olive::fail $cell "rows = $rows and columns = $columns at side = $side um put N+ Activ\
            [format %.3f $distance] um from the ptap ring, above the maximum $lub_limit um of LU.b"
    }
    return $params
}

proc olive::moscap_array::ports {} {
    return {G B}
}

# Intended netlist, one instance per unit with drain, source and bulk on B
proc olive::moscap_array::netlist {name params} {
    set params [check $params]
    set side [dict get $params side]
    set count [fingers $side]
    set length [finger $side]
    set width [olive::snap [expr {$count * $length}]]
    set units [expr {[dict get $params rows] * [dict get $params columns]}]
    set lines [list ".subckt $name [join [ports]]"]
    for {set index 1} {$index <= $units} {incr index} {
        lappend lines "XM$index B G B B sg13_hv_nmos w=${width}u l=${length}u ng=$count"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Places of every part, from the parameters alone
#
# Even rows stand upright with their gate contacts on top, and odd rows are
# turned upside down, so that each pair of rows shares one Metal2 gate bus
# between them. The drains and sources of an upright row drop to the ring or
# to a Metal1 rail below it, and those of a turned row rise to the ring or to
# a rail above it. The rails carry no tie diffusion, so the ring is the only
# substrate tie. Coordinates are in um, with the ring's outer corner at 0, 0.
proc olive::moscap_array::geometry {params} {
    set side [dict get $params side]
    set rows [dict get $params rows]
    set columns [dict get $params columns]
    set count [fingers $side]
    set length [finger $side]
    set width [space ring_width]

    # One unit about its own centre
    set core [expr {($count * $length + ($count - 1) * [kit shared_diffusion]) / 2.0}]
    set half_x [expr {$core + [kit end_diffusion]}]
    set half_y [expr {$length / 2.0 + [kit poly_reach]}]
    set pad [expr {$length / 2.0 + ([kit pad_low] + [kit pad_high]) / 2.0}]
    set diffusion [list [expr {-$length / 2.0 - [kit diffusion_offset]}] [expr {$length / 2.0 - [kit diffusion_offset]}]]

    # Contact stripes and gate contacts of one unit
    set pitch [expr {$length + [kit shared_diffusion]}]
    set inset [kit pad_inset]
    set half_contact [expr {[kit contact] / 2.0}]
    set contacts {}
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {-$core - [kit shared_diffusion] / 2.0 + $index * $pitch}]
        lappend contacts [list [expr {$x - $half_contact}] [expr {-$length / 2.0 - [kit contact_reach]}] \
            [expr {$x + $half_contact}] [expr {$length / 2.0 - [kit contact_top]}]]
    }
    set pads {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {-$core + $length / 2.0 + $index * $pitch}]
        lappend pads [list [expr {$x - $length / 2.0 + $inset}] [expr {$length / 2.0 + [kit pad_low]}] \
            [expr {$x + $length / 2.0 - $inset}] [expr {$length / 2.0 + [kit pad_high]}]]
    }
    set contacts [lmap box $contacts {lmap value $box {olive::snap $value}}]
    set pads [lmap box $pads {lmap value $box {olive::snap $value}}]

    # Columns
    set x1 $width
    set column_x {}
    set x [expr {$x1 + [space side_clear] + $half_x}]
    for {set column 0} {$column < $columns} {incr column} {
        lappend column_x [olive::snap $x]
        set x [expr {$x + 2 * $half_x + [space unit]}]
    }
    set x2 [expr {[lindex $column_x end] + $half_x + [space side_clear]}]

    # Rows from the bottom, each turned row sharing the gate bus of the row below
    set y1 $width
    set row_y {}
    set buses {}
    set rails {}
    set y [expr {$y1 + [space ring_clear] + $half_y}]
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2} {
            set y [expr {$y + 2 * $pad + [space pads]}]
            lset buses end 1 [expr {$y - $pad + [space bus] / 2.0}]
        } elseif {$row > 0} {
            set rail [expr {$y + $half_y + [space rail_clear]}]
            lappend rails [list [olive::snap $rail] [olive::snap [expr {$rail + [space rail]}]]]
            set y [expr {$rail + [space rail] + [space rail_clear] + $half_y}]
        }
        lappend row_y [olive::snap $y]
        if {$row % 2 == 0} {
            lappend buses [list [expr {$y + $pad - [space bus] / 2.0}] [expr {$y + $pad + [space bus] / 2.0}]]
        }
    }
    set buses [lmap bus $buses {lmap value $bus {olive::snap $value}}]
    set y2 [expr {[lindex $row_y end] + $half_y + [space ring_clear]}]

    return [dict create side $side fingers $count length $length half_x $half_x half_y $half_y \
        pad $pad diffusion $diffusion contacts $contacts pads $pads column_x $column_x row_y $row_y buses $buses rails $rails \
        inner [lmap value [list $x1 $y1 $x2 $y2] {olive::snap $value}]]
}

# Largest distance from N+ Activ to the ring, the ring being the only tie
#
# Inside the ring's inner box the nearest tie lies straight out to one of its
# sides, so a point's distance is the least of its four distances to them.
# Over one unit's diffusion that least is largest at the point nearest the
# box's centre, and x and y can be taken apart.
proc olive::moscap_array::lub {geometry} {
    lassign [dict get $geometry inner] x1 y1 x2 y2
    set half_x [dict get $geometry half_x]
    set across 0.0
    foreach x [dict get $geometry column_x] {
        set nearest [expr {min(max(($x1 + $x2) / 2.0, $x - $half_x), $x + $half_x)}]
        set across [expr {max($across, min($nearest - $x1, $x2 - $nearest))}]
    }
    lassign [dict get $geometry diffusion] low high
    set distance 0.0
    set index 0
    foreach y [dict get $geometry row_y] {
        if {$index % 2} {
            set bottom [expr {$y - $high}]
            set top [expr {$y - $low}]
        } else {
            set bottom [expr {$y + $low}]
            set top [expr {$y + $high}]
        }
        set nearest [expr {min(max(($y1 + $y2) / 2.0, $bottom), $top)}]
        set distance [expr {max($distance, min($across, $nearest - $y1, $y2 - $nearest))}]
        incr index
    }
    return $distance
}

# One unit from the kit's generator, with its gate contacts on top and no vias,
# guard ring or port labels, because the array routes and ties it. Each gate
# contact and each contact stripe is measured near the place that the geometry
# gives it.
proc olive::moscap_array::unit_cell {geometry} {
    set length [dict get $geometry length]
    set count [dict get $geometry fingers]
    return [olive::generated_cell "olive_moscap_f[olive::tag $length]_n$count" sg13_hv_nmos \
        [list w $length l $length nf $count m 1 guard 0 doports 0 topc 1 botc 0 \
             viasrc 0 viadrn 0 viagate 0 gate_ring 0 full_metal 1] {
        set found [dict create diffusion [olive::extent "hvndiff,hvndc,hvnfet"] bbox [olive::extent "*"]]
        foreach key {contacts pads} layer {hvndc pc} {
            dict set found $key [lmap box [dict get $geometry $key] {near $layer $box}]
        }
        set found
    }]
}

# Extent of a layer within 0.1 um of a box
proc olive::moscap_array::near {layer box} {
    lassign $box x1 y1 x2 y2
    select clear
    box values [expr {$x1 - 0.1}]um [expr {$y1 - 0.1}]um [expr {$x2 + 0.1}]um [expr {$y2 + 0.1}]um
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

# Refuse a unit that the generator drew other than the geometry expects,
# because the check's LU.b distance is worked out from that geometry
proc olive::moscap_array::match {unit geometry} {
    set half_x [dict get $geometry half_x]
    set half_y [dict get $geometry half_y]
    lassign [dict get $geometry diffusion] low high
    set expected [dict create diffusion [list [list -$half_x $low $half_x $high]] \
        bbox [list [list -$half_x -$half_y $half_x $half_y]] \
        contacts [dict get $geometry contacts] pads [dict get $geometry pads]]
    dict for {key boxes} $expected {
        set found [dict get $unit $key]
        if {$key in {diffusion bbox}} {
            set found [list $found]
        }
        foreach box $boxes drawn $found {
            if {[llength $drawn] != 4} {
                error "moscap_array: the kit's generator drew no $key at [lmap value $box {olive::snap $value}] um"
            }
            foreach value $box measured $drawn {
                if {abs($measured - $value) > 1e-6} {
                    error "moscap_array: the kit's generator drew a unit's $key at $drawn um, not at [lmap value $box {olive::snap $value}] um"
                }
            }
        }
    }
}

# Paint the array into the current cell with the ring's outer corner at 0, 0.
#
# Each gate contact takes via1 cuts up to the Metal2 gate bus above it, and a
# Metal2 spine at the left end joins the buses when there are several. The
# Metal1 stripes of every drain and source run straight to the ring or to a
# rail, and each rail runs across to both sides of the ring.
proc olive::moscap_array::draw {params} {
    set params [check $params]
    set geometry [geometry $params]
    set unit [unit_cell $geometry]
    match $unit $geometry
    lassign [dict get $geometry inner] x1 y1 x2 y2
    set row_y [dict get $geometry row_y]
    set rails [dict get $geometry rails]
    set buses [dict get $geometry buses]
    set stripe 0.13
    set via_inset 0.345
    set left [expr {$x1 + 0.30}]
    set right [expr {[lindex [dict get $geometry column_x] end] + [dict get $geometry half_x]}]

    # Ring, B on its Metal1
    set ring [olive::guard_ring::draw [dict merge [olive::guard_ring::defaults] \
        [list type ptap inner [dict get $geometry inner] width [space ring_width] net B]]]

    # Rails between row pairs
    foreach rail $rails {
        lassign $rail bottom top
        olive::rect m1 $x1 $bottom $x2 $top
    }

    # Gate buses, and the spine that joins them
    set boxes [dict create]
    foreach bus $buses {
        lassign $bus bottom top
        olive::rect m2 $left $bottom $right $top
    }
    dict set boxes G [list $left [lindex $buses 0 0] $right [lindex $buses 0 1]]
    if {[llength $buses] > 1} {
        olive::rect m2 $left [lindex $buses 0 0] [expr {$left + [space spine]}] [lindex $buses end 1]
    }

    # Units, row by row
    set index 0
    foreach y $row_y {
        set turned [expr {$index % 2}]
        set pair [expr {$index / 2}]

        # Where this row's stripes end: the ring, or the rail on the far side of its gates
        if {$turned} {
            set reach [expr {$pair < [llength $rails] ? [lindex $rails $pair 0] : $y2}]
        } else {
            set reach [expr {$pair > 0 ? [lindex $rails [expr {$pair - 1}] 1] : $y1}]
        }
        foreach x [dict get $geometry column_x] {
            olive::place [dict get $unit name] $x $y [expr {$turned ? "v" : {}}]

            # Source and drain stripes to B
            foreach box [dict get $unit contacts] {
                lassign $box cx1 cy1 cx2 cy2
                set middle [expr {$x + ($cx1 + $cx2) / 2.0}]
                if {$turned} {
                    olive::rect m1 [expr {$middle - $stripe}] [expr {$y - $cy2}] [expr {$middle + $stripe}] $reach
                } else {
                    olive::rect m1 [expr {$middle - $stripe}] $reach [expr {$middle + $stripe}] [expr {$y + $cy2}]
                }
            }

            # Gate contacts up or down to their bus, the end vias held clear of the stripes
            foreach box [dict get $unit pads] {
                lassign $box px1 py1 px2 py2
                set centre [expr {($py1 + $py2) / 2.0}]
                set via_y [expr {$turned ? $y - $centre : $y + $centre}]
                set span [expr {$px2 - $px1 - 2 * $via_inset}]
                set vias [expr {int(floor($span / [space via_pitch] + 1e-6)) + 1}]
                set pitch [expr {$span / ($vias - 1)}]
                for {set via 0} {$via < $vias} {incr via} {
                    olive::via1 [olive::snap [expr {$x + $px1 + $via_inset + $via * $pitch}]] $via_y
                }
            }
        }
        incr index
    }

    # Port labels, B being labelled by the ring
    olive::pin G m2 {*}[dict get $boxes G]
    dict set boxes B [dict get $ring ring]
    dict set boxes bbox [dict get $ring bbox]
    return $boxes
}
