# moscap_array parameter check

namespace eval test_moscap_array {
    namespace path ::harness

    proc array {args} {
        return [olive::moscap_array::check [dict merge [olive::moscap_array::defaults] $args]]
    }

    passes moscap_array/defaults {array}

    # Side at and just past each limit, and the grid of each drawing
    passes moscap_array/side_at_min {array side 5.0}
    fails moscap_array/side_below_min {array side 4.995} {side = 4.995 um is below the minimum 5.0 um of a unit within 2 % of the 10 um unit's capacitance per area}
    fails moscap_array/side_below_min_on_grid {array side 4.99} {side = 4.99 um is below the minimum 5.0 um}
    passes moscap_array/side_at_max {array side 20.0}
    fails moscap_array/side_above_max {array side 20.005} {side = 20.005 um is above the maximum 20.0 um}
    fails moscap_array/side_above_max_on_grid {array side 20.02} {side = 20.02 um is above the maximum 20.0 um}
    passes moscap_array/side_one_finger_at_max {array side 10.0}
    passes moscap_array/side_four_fingers_at_min {array side 10.02}
    fails moscap_array/side_four_fingers_off_grid {array side 10.01} {side = 10.01 um is off the 0.02 um grid of a side above 10.0 um}
    fails moscap_array/side_one_finger_off_grid {array side 7.005} {side = 7.005 um is off the 0.01 um grid of a unit of one finger}
    fails moscap_array/side_off_kit_grid {array side 7.001} {side = 7.001 um is off the kit's 0.005 um grid}
    fails moscap_array/side_garbled {array side 10um} {side must be a number in um, got '10um'}
    fails moscap_array/side_empty {array side {}} {side must be a number in um}
    fails moscap_array/side_hex {array side 0xA} {side must be a number in um, got '0xA'}
    fails moscap_array/side_nan {array side NaN} {side must be a number in um, got 'NaN'}

    # Rows and columns
    passes moscap_array/rows_at_min {array rows 1}
    fails moscap_array/rows_zero {array rows 0} {rows = 0 is below the minimum 1}
    passes moscap_array/rows_at_max {array rows 16 columns 1}
    fails moscap_array/rows_above_max {array rows 17 columns 1} {rows = 17 is above the maximum 16}
    fails moscap_array/rows_garbled {array rows two} {rows must be a whole number, got 'two'}
    fails moscap_array/rows_fraction {array rows 1.0} {rows must be a whole number, got '1.0'}
    passes moscap_array/columns_at_min {array columns 1}
    fails moscap_array/columns_zero {array columns 0} {columns = 0 is below the minimum 1}
    passes moscap_array/columns_at_max {array columns 128}
    fails moscap_array/columns_above_max {array columns 129} {columns = 129 is above the maximum 128}
    fails moscap_array/columns_octal {array columns 010} {columns must be a whole number, got '010'}

    # LU.b: four rows of 9.14 um sides put N+ Activ exactly 20 um from the ring
    passes moscap_array/lub_inside {array side 9.13 rows 4}
    passes moscap_array/lub_at_limit {array side 9.14 rows 4}
    fails moscap_array/lub_outside {array side 9.15 rows 4} {rows = 4 and columns = 4 at side = 9.15 um put N\+ Activ 20.020 um from the ptap ring, above the maximum 20.0 um of LU.b}
    passes moscap_array/lub_four_fingers_inside {array side 18.26 rows 4}
    fails moscap_array/lub_four_fingers_outside {array side 18.3 rows 4} {put N\+ Activ 20.020 um from the ptap ring}
    fails moscap_array/lub_seven_rows {array side 5.0 rows 7 columns 8} {rows = 7 and columns = 8 at side = 5.0 um put N\+ Activ 22.025 um}
    passes moscap_array/lub_seven_narrow_rows {array side 5.0 rows 7 columns 4}
    passes moscap_array/lub_one_column {array side 10.0 rows 16 columns 1}
    equals moscap_array/lub_one_column_figure {
        olive::moscap_array::lub [olive::moscap_array::geometry {side 10.0 rows 16 columns 1}]
    } 6.34

    # The farthest row and column, given in both orders
    proc distance {columns rows} {
        return [olive::moscap_array::lub [dict create inner {0 0 100 40} half_x 5 diffusion {-5 5} \
            column_x $columns row_y $rows]]
    }
    equals moscap_array/lub_rows_near_first {distance {50} {10 20}} 20.0
    equals moscap_array/lub_rows_near_last {distance {50} {20 10}} 20.0
    proc across {columns rows} {
        return [olive::moscap_array::lub [dict create inner {0 0 40 100} half_x 5 diffusion {-5 5} \
            column_x $columns row_y $rows]]
    }
    equals moscap_array/lub_columns_near_first {across {10 20} {50}} 20.0
    equals moscap_array/lub_columns_near_last {across {20 10} {50}} 20.0

    # Keys
    fails moscap_array/key_missing {olive::moscap_array::check {columns 4 rows 1}} {missing parameter 'side'}
    fails moscap_array/key_unknown {array fingers 4} {unknown parameter 'fingers'}
    fails moscap_array/params_garbled {olive::moscap_array::check {side 10.0 columns}} {parameters must be a dictionary}

    # Intended netlist: one instance a unit, four fingers above 10 um
    equals moscap_array/netlist_unit {olive::moscap_array::netlist unit {side 10.0 columns 1 rows 1}} \
        ".subckt unit G B\nXM1 B G B B sg13_hv_nmos w=10.000u l=10.000u ng=1\n.ends unit"
    equals moscap_array/netlist_four_fingers {olive::moscap_array::netlist wide {side 20.0 columns 1 rows 1}} \
        ".subckt wide G B\nXM1 B G B B sg13_hv_nmos w=40.000u l=10.000u ng=4\n.ends wide"
    equals moscap_array/netlist_count {
        regexp -all {\nXM} [olive::moscap_array::netlist rows {side 5.0 columns 3 rows 2}]
    } 6

    # The generator's unit against the geometry
    proc drawn {geometry} {
        set half_x [dict get $geometry half_x]
        set half_y [dict get $geometry half_y]
        lassign [dict get $geometry diffusion] low high
        return [dict create diffusion [list -$half_x $low $half_x $high] bbox [list -$half_x -$half_y $half_x $half_y] \
            contacts [dict get $geometry contacts] pads [dict get $geometry pads]]
    }
    variable geometry [olive::moscap_array::geometry {side 20.0 columns 1 rows 1}]
    passes moscap_array/unit_matches {olive::moscap_array::match [drawn $geometry] $geometry}
    fails moscap_array/unit_diffusion_off {
        set unit [drawn $geometry]
        dict set unit diffusion [lreplace [dict get $unit diffusion] 0 0 -20.915]
        olive::moscap_array::match $unit $geometry
    } {drew a unit's diffusion at -20.915}
    fails moscap_array/unit_pad_missing {
        set unit [drawn $geometry]
        dict set unit pads [lreplace [dict get $unit pads] 3 3 {}]
        olive::moscap_array::match $unit $geometry
    } {drew no pads at}

    # The check's LU.b against the own rule's figure on every drawn sample
    set report [file join $::root build rules report.txt]
    if {![file exists $report]} {
        record moscap_array/lub_samples 0 "no $report, run make rules first"
    } else {
        set file [open $report]
        set text [read $file]
        close $file
        foreach name [olive::samples::names] {
            if {[dict get [olive::samples::entry $name] primitive] ne "moscap_array"} {
                continue
            }
            set predicted [olive::moscap_array::lub [olive::moscap_array::geometry [olive::samples::params $name]]]
            passes moscap_array/lub_sample/$name {
                if {![regexp -line "^$name\\s+latchup_lub\\s+(\\S+)\\s" $text -> figure]
                    || ![string is double -strict $figure]} {
                    error "$report gives no LU.b figure of $name"
                }
                puts "      $name: LU.b $figure um by the rule, [format %.3f $predicted] um by the check"
                if {$figure - $predicted < -0.0005 || $figure - $predicted > 0.003} {
                    error "the rule gives $figure um and the check [format %.3f $predicted] um"
                }
            }
        }
    }
}
