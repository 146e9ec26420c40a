# MIM capacitor array primitive

namespace eval olive::cmim_array {
    # Kit figures for cap_cmim, from "IHP SG13G2 OpenSource Layout Rules",
    # section 6.11 MIM (MIM.a to MIM.f and MIM.gR), section 5.21 TopVia1
    # (TV1.a) and section 5.22 TopMetal1 (TM1.a, TM1.b), and from the cmim
    # entries of the KLayout PCell technology file (cmim_minLW, cmim_maxLW,
    # cmim_maxC, cmim_caspec, cmim_cpspec). MIM.g (5625 um2 per device) lies
    # beyond the PCell's 8 pF, so it is not checked on its own. The plate
    # inset is the generator's own cap_surround.
    variable kit {
        mim_width 1.14
        mim_space 0.60
        mim_area 1.30
        mim_cut_border 0.36
        cut 0.42
        plate_width 1.64
        plate_space 1.64
        mim_plate_space 0.60
        metal5_margin 0.60
        unit_max 1000.0
        unit_max_ff 8000.0
        chip_mim_area 174800.0
        area_ff 1.5
        perimeter_ff 0.04
        plate_inset 0.20
    }
}

proc olive::cmim_array::defaults {} {
    return {w 9.08 l 9.08 rows 1 columns 8 pattern {ABBAABBA} dummy_ring 1 spacing 0.60}
}

proc olive::cmim_array::figure {name} {
    variable kit
    return [dict get $kit $name]
}

# Round up to the kit's grid
proc olive::cmim_array::up {value} {
    return [olive::snap [expr {ceil($value / $olive::grid - 1e-6) * $olive::grid}]]
}

# Top-plate inset inside the MIM, wide enough that the plates of two
# neighbouring units keep TM1.b at the given MIM spacing. The generator's own
# 0.2 um inset needs 1.24 um of spacing, so a closer array pulls its plates in.
proc olive::cmim_array::plate_inset {spacing} {
    return [up [expr {max([figure plate_inset], ([figure plate_space] - $spacing) / 2.0)}]]
}

# Least side of a unit that holds one Vmim cut, MIM.d inside the plate contact
proc olive::cmim_array::least_side {spacing} {
    return [olive::snap [expr {[figure cut] + 2 * [figure mim_cut_border] + 2 * [plate_inset $spacing]}]]
}

proc olive::cmim_array::unit_ff {w l} {
    return [expr {[figure area_ff] * $w * $l + [figure perimeter_ff] * 2 * ($w + $l)}]
}

proc olive::cmim_array::check {params} {
    set cell cmim_array
    olive::require_keys $cell [defaults] $params

    # Unit spacing and the kit's size range
    set spacing [olive::length $cell $params spacing [figure mim_space] 10.0 "MIM space (MIM.b)"]
    foreach key {w l} {
        set value [olive::number $cell $params $key]
        if {$value < [figure mim_width] - 1e-9} {
            olive::fail $cell "$key = $value um is below the minimum [figure mim_width] um of MIM width (MIM.a)"
        }
        if {$value > [figure unit_max] + 1e-9} {
            olive::fail $cell "$key = $value um is above the maximum [figure unit_max] um of a cap_cmim side (the PCell's cmim_maxLW)"
        }
        if {![olive::on_grid [expr {$value / 2.0}]]} {
            olive::fail $cell "$key = $value um is off the 0.01 um grid of a unit, whose half must lie on the kit's 0.005 um grid because the generator draws it about its centre"
        }
    }
    set w [dict get $params w]
    set l [dict get $params l]
    if {$w * $l < [figure mim_area] - 1e-9} {
        olive::fail $cell "w x l = [format %.4f [expr {$w * $l}]] um2 is below the minimum [figure mim_area] um2 of MIM area (MIM.f)"
    }
    set unit [unit_ff $w $l]
    if {$unit > [figure unit_max_ff] + 1e-9} {
        olive::fail $cell "a unit of w = $w um by l = $l um holds [format %.1f $unit] fF, above the maximum [figure unit_max_ff] fF of a cap_cmim (the PCell's cmim_maxC)"
    }

    # Limits of the generator's drawing at this spacing
    set least [least_side $spacing]
    foreach key {w l} {
        set value [dict get $params $key]
        if {$value < $least - 1e-9} {
            olive::fail $cell "$key = $value um is below the minimum [format %g $least] um at spacing $spacing um, the least unit in which the generator fits one [figure cut] um Vmim cut (TV1.a, MIM.d)"
        }
    }
    set pitch [expr {[figure plate_width] + [figure plate_space]}]
    if {$w + $spacing < $pitch - 1e-9} {
        olive::fail $cell "w + spacing = [format %g [olive::snap [expr {$w + $spacing}]]] um is below the minimum $pitch um, which keeps the top plates of neighbouring units apart (TM1.a, TM1.b)"
    }

    set rows [olive::integer $cell $params rows 1 16]
    set columns [olive::integer $cell $params columns 1 16]
    set ring [olive::choice $cell $params dummy_ring {0 1}]
    set area [expr {($rows + 2 * $ring) * ($columns + 2 * $ring) * $w * $l}]
    if {$area > [figure chip_mim_area] + 1e-6} {
        olive::fail $cell "the array holds [format %.0f $area] um2 of MIM, dummies included, above the maximum [format %.0f [figure chip_mim_area]] um2 that MIM.gR recommends for a whole chip"
    }
    check_pattern $cell [dict get $params pattern] $rows $columns
    return $params
}

# Pattern rows are written top row first, one letter per unit.
proc olive::cmim_array::check_pattern {cell pattern rows columns} {
    if {[catch {llength $pattern} count]} {
        olive::fail $cell "pattern must be a list of rows of the letters A and B, got '$pattern'"
    }
    if {$count != $rows} {
        olive::fail $cell "pattern holds $count rows of units, but rows = $rows"
    }
    set counts [dict create A 0 B 0]
    set sums [dict create A {0 0} B {0 0}]
    for {set row 0} {$row < $rows} {incr row} {
        set letters [lindex $pattern $row]
        if {[string length $letters] != $columns} {
            olive::fail $cell "pattern row [expr {$row + 1}] '$letters' has [string length $letters] units, but columns = $columns"
        }
        if {![regexp {^[AB]+$} $letters]} {
            olive::fail $cell "pattern row [expr {$row + 1}] '$letters' holds a letter other than A and B"
        }
        for {set column 0} {$column < $columns} {incr column} {
            set letter [string index $letters $column]
            dict incr counts $letter
            lassign [dict get $sums $letter] x y
            dict set sums $letter [list [expr {$x + $column}] [expr {$y + $row}]]
        }
    }
    if {[dict get $counts A] == 0} {
        olive::fail $cell "pattern holds no A, and a single capacitor is A"
    }
    if {[dict get $counts B] == 0} {
        return
    }
    if {[dict get $counts A] != [dict get $counts B]} {
        olive::fail $cell "pattern holds [dict get $counts A] units of A and [dict get $counts B] of B, which must be equal"
    }

    # Both centroids at the array centre, compared in whole numbers as 2 x sum = count x (size - 1)
    set centre [list [expr {$columns - 1}] [expr {$rows - 1}]]
    set off {}
    foreach letter {A B} {
        set count [dict get $counts $letter]
        foreach sum [dict get $sums $letter] size $centre {
            if {2 * $sum != $count * $size} {
                lappend off $letter
                break
            }
        }
    }
    if {$off ne {}} {
        set places [lmap letter {A B} {
            lassign [dict get $sums $letter] x y
            set count [dict get $counts $letter]
            format "%s at column %.2f, row %.2f" $letter [expr {double($x) / $count + 1}] [expr {double($y) / $count + 1}]
        }]
        olive::fail $cell "pattern is not common centroid: [join $places {, }], but the centre is column [expr {($columns + 1) / 2.0}], row [expr {($rows + 1) / 2.0}]"
    }
}

proc olive::cmim_array::capacitors {params} {
    return [expr {[string match *B* [dict get $params pattern]] ? {A B} : {A}}]
}

proc olive::cmim_array::ports {params} {
    return [concat [capacitors $params] BOT]
}

# Intended netlist, the LVS reference of a sample cell. Dummy units are left
# out, because their plates are shorted.
proc olive::cmim_array::netlist {name params} {
    set params [check $params]
    set lines [list ".subckt $name [join [ports $params]]"]
    set w [dict get $params w]
    set l [dict get $params l]
    foreach capacitor [capacitors $params] {
        set count [regexp -all $capacitor [join [dict get $params pattern] {}]]
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "XC$capacitor$index $capacitor BOT cap_cmim w=${w}u l=${l}u"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# One unit from the kit's generator, with its guard option left off because
# it turns the device into cap_rfcmim
proc olive::cmim_array::unit_cell {w l inset} {
    return [olive::generated_cell "olive_cmim_w[olive::tag $w]_l[olive::tag $l]_i[olive::tag $inset]" cap_cmim \
        [list w $w l $l nx 1 ny 1 guard 0 doports 0 cap_surround $inset] {
        dict create mim [olive::extent mimcap,mimcc] plate [olive::extent m6,mimcc]
    }]
}

# Paint one rectangle and widen the running bounding box
proc olive::cmim_array::paint {bounds_name layer x1 y1 x2 y2} {
    upvar 1 $bounds_name bounds
    olive::rect $layer $x1 $y1 $x2 $y2
    if {$bounds eq {}} {
        set bounds [list $x1 $y1 $x2 $y2]
    } else {
        lassign $bounds a1 b1 a2 b2
        set bounds [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] \
                        [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
    }
}

# Track of a core unit: even tracks carry A and odd tracks B, and core row r
# lies between tracks r and r + 1.
proc olive::cmim_array::track_of {row parity} {
    return [expr {$row % 2 == $parity ? $row : $row + 1}]
}

# Paint the array into the current cell with its lower left near the origin.
#
# Units sit in rows, MIM spacing apart within a row, and a TopMetal1 track
# runs below, between and above the rows. Every unit reaches a track of its
# own capacitor with a straight strap, so no wire crosses another. A's tracks
# join in a spine on the left, B's on the right. A dummy unit in a side column
# ties its plate into the free end of a track, and the dummy rows tie into
# outer strips, each through TopVia1 down to the Metal5 sheet that joins every
# bottom plate.
proc olive::cmim_array::draw {params} {
    set params [check $params]
    set w [dict get $params w]
    set l [dict get $params l]
    set spacing [dict get $params spacing]
    set rows [dict get $params rows]
    set columns [dict get $params columns]
    set ring [dict get $params dummy_ring]
    set pattern [dict get $params pattern]
    set capacitors [capacitors $params]

    set unit [unit_cell $w $l [plate_inset $spacing]]
    lassign [dict get $unit plate] px1 py1 px2 py2

    # Track and spine clearances from the plate and MIM edges
    set wire [figure plate_width]
    set half [expr {$wire / 2.0}]
    set inset_x [expr {$w / 2.0 - $px2}]
    set inset_y [expr {$l / 2.0 - $py2}]
    set track_gap [up [expr {max([figure mim_plate_space], [figure plate_space] - $inset_y)}]]
    set side_gap [up [expr {max([figure mim_plate_space], [figure plate_space] - $inset_x)}]]
    set track [expr {2 * $track_gap + $wire}]
    set pitch_x [expr {$w + $spacing}]
    set pitch_y [expr {$l + $track}]

    # Unit centres, dummy ring included
    set all_rows [expr {$rows + 2 * $ring}]
    set all_columns [expr {$columns + 2 * $ring}]
    set x0 [expr {$side_gap + $wire + $w / 2.0 + 1.0}]
    set y0 [expr {$track + $l / 2.0 + 1.0}]
    set column_x {}
    for {set column 0} {$column < $all_columns} {incr column} {
        lappend column_x [olive::snap [expr {$x0 + $column * $pitch_x}]]
    }
    set row_y {}
    for {set row 0} {$row < $all_rows} {incr row} {
        lappend row_y [olive::snap [expr {$y0 + $row * $pitch_y}]]
    }

    # Track centres, the outer strips being tracks -1 and rows + 1
    set base [expr {[lindex $row_y $ring] - $l / 2.0 - $track / 2.0}]
    set track_y [dict create]
    for {set index -1} {$index <= $rows + 1} {incr index} {
        dict set track_y $index [olive::snap [expr {$base + $index * $pitch_y}]]
    }

    set left [expr {[lindex $column_x 0] - $w / 2.0}]
    set right [expr {[lindex $column_x end] + $w / 2.0}]
    set bottom [expr {[lindex $row_y 0] - $l / 2.0}]
    set top [expr {[lindex $row_y end] + $l / 2.0}]
    set bounds {}

    # Units and their straps
    set tracks_used [dict create]
    set pads {}
    for {set row 0} {$row < $all_rows} {incr row} {
        set y [lindex $row_y $row]
        set core_row [expr {$row - $ring}]
        for {set column 0} {$column < $all_columns} {incr column} {
            set x [lindex $column_x $column]
            olive::place [dict get $unit name] $x $y
            set core_column [expr {$column - $ring}]

            if {$core_row < 0 || $core_row >= $rows} {
                set index [expr {$core_row < 0 ? -1 : $rows + 1}]
            } elseif {$core_column < 0} {
                set index [track_of $core_row 1]
                lappend pads $x [dict get $track_y $index]
            } elseif {$core_column >= $columns} {
                set index [track_of $core_row 0]
                lappend pads $x [dict get $track_y $index]
            } else {
                set letter [string index [lindex $pattern [expr {$rows - 1 - $core_row}]] $core_column]
                set index [track_of $core_row [expr {$letter eq "A" ? 0 : 1}]]
                dict set tracks_used $index 1
            }
            paint bounds m6 [expr {$x - $half}] [expr {min($y, [dict get $track_y $index])}] \
                [expr {$x + $half}] [expr {max($y, [dict get $track_y $index])}]
        }
    }

    # Bottom plates joined in one Metal5 sheet, with the outer strips on it
    set margin [figure metal5_margin]
    set sheet [list [expr {$left - $margin}] [expr {$bottom - $margin}] \
                   [expr {$right + $margin}] [expr {$top + $margin}]]
    if {$ring} {
        lset sheet 1 [expr {[dict get $track_y -1] - $half - 0.10}]
        lset sheet 3 [expr {[dict get $track_y [expr {$rows + 1}]] + $half + 0.10}]
    }
    paint bounds m5 {*}$sheet

    # Outer strips and side pads, down to Metal5 through TopVia1. Each via5
    # area is 1.0 um high inside 1.64 um of TopMetal1, which leaves the
    # 0.32 um of metal around it that Magic's rules ask for, and Magic cuts
    # the 0.42 um squares centred in it.
    if {$ring} {
        set x1 [expr {[lindex $column_x 0] - $half}]
        set x2 [expr {[lindex $column_x end] + $half}]
        foreach index [list -1 [expr {$rows + 1}]] {
            set y [dict get $track_y $index]
            paint bounds m6 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
            olive::rect via5 [expr {$x1 + 0.32}] [expr {$y - 0.50}] [expr {$x2 - 0.32}] [expr {$y + 0.50}]
        }
        foreach {x y} $pads {
            paint bounds m6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            olive::rect via5 [expr {$x - 0.50}] [expr {$y - 0.50}] [expr {$x + 0.50}] [expr {$y + 0.50}]
        }
    }

    # Tracks and spines, A to the left and B to the right. Every track spans
    # the whole core, so that A and B see the same length in one row of units.
    set boxes [dict create]
    foreach capacitor $capacitors {
        set parity [expr {$capacitor eq "A" ? 0 : 1}]
        set used {}
        foreach index [lsort -integer [dict keys $tracks_used]] {
            if {$index % 2 == $parity} {
                lappend used $index
            }
        }
        if {$capacitor eq "A"} {
            set spine_x [list [expr {$left - $side_gap - $wire}] [expr {$left - $side_gap}]]
        } else {
            set spine_x [list [expr {$right + $side_gap}] [expr {$right + $side_gap + $wire}]]
        }
        foreach index $used {
            set y [dict get $track_y $index]
            if {$capacitor eq "A"} {
                set x1 [lindex $spine_x 0]
                set x2 [expr {[lindex $column_x end-$ring] + $half}]
            } else {
                set x1 [expr {[lindex $column_x $ring] - $half}]
                set x2 [lindex $spine_x 1]
            }
            paint bounds m6 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        }
        set spine [list [lindex $spine_x 0] [expr {[dict get $track_y [lindex $used 0]] - $half}] \
                       [lindex $spine_x 1] [expr {[dict get $track_y [lindex $used end]] + $half}]]
        paint bounds m6 {*}$spine
        dict set boxes $capacitor $spine
    }

    # Port labels, BOT on the Metal5 margin along the bottom
    foreach capacitor $capacitors {
        olive::pin $capacitor m6 {*}[dict get $boxes $capacitor]
    }
    set label [list [lindex $sheet 0] [lindex $sheet 1] [lindex $sheet 2] [expr {[lindex $sheet 1] + 0.50}]]
    olive::pin BOT m5 {*}$label
    dict set boxes BOT $label
    dict set boxes sheet $sheet
    dict set boxes bbox $bounds
    return $boxes
}
