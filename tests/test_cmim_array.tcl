# cmim_array parameter check

namespace eval test_cmim_array {
    namespace path ::harness

    proc array {args} {
        return [olive::cmim_array::check [dict merge [olive::cmim_array::defaults] $args]]
    }

    passes cmim_array/defaults {array}
    passes cmim_array/two_rows {array rows 2 columns 4 pattern {ABBA BAAB}}
    passes cmim_array/single {array rows 2 columns 3 pattern {AAA AAA}}
    passes cmim_array/ring_off {array dummy_ring 0}
    fails cmim_array/ring_garbled {array dummy_ring 2} {dummy_ring must be one of 0, 1}

    # Spacing at and just past each limit
    passes cmim_array/spacing_at_min {array spacing 0.60}
    fails cmim_array/spacing_below_min {array spacing 0.595} {spacing = 0.595 um is below the minimum 0.60 um of MIM space \(MIM.b\)}
    passes cmim_array/spacing_at_max {array spacing 10.0}
    fails cmim_array/spacing_above_max {array spacing 10.005} {spacing = 10.005 um is above the maximum 10.0 um}
    fails cmim_array/spacing_off_grid {array spacing 0.602} {spacing = 0.602 um is off the kit's 0.005 um grid}
    fails cmim_array/spacing_garbled {array spacing 0.6um} {spacing must be a number in um, got '0.6um'}

    # Unit size against the kit's range
    fails cmim_array/w_below_mim_a {array w 1.13} {w = 1.13 um is below the minimum 1.14 um of MIM width \(MIM.a\)}
    fails cmim_array/l_below_mim_a {array l 1.13} {l = 1.13 um is below the minimum 1.14 um of MIM width \(MIM.a\)}
    fails cmim_array/area_below_mim_f {array w 1.14 l 1.14} {w x l = 1.2996 um2 is below the minimum 1.30 um2 of MIM area \(MIM.f\)}
    fails cmim_array/area_at_mim_f_meets_vmim {array w 1.14 l 1.15} {w = 1.14 um is below the minimum 2.18 um at spacing 0.60 um}
    passes cmim_array/w_at_max {array w 1000.0 l 1.54 spacing 1.24}
    fails cmim_array/w_above_max {array w 1000.01 l 1.54 spacing 1.24} {w = 1000.01 um is above the maximum 1000.0 um of a cap_cmim side \(the PCell's cmim_maxLW\)}
    fails cmim_array/l_above_max {array l 1000.01 w 1.54 spacing 1.74} {l = 1000.01 um is above the maximum 1000.0 um}
    passes cmim_array/value_at_max {array w 72.97 l 72.97}
    fails cmim_array/value_above_max {array w 72.98 l 72.98} {holds 8000.8 fF, above the maximum 8000.0 fF of a cap_cmim \(the PCell's cmim_maxC\)}
    fails cmim_array/w_off_grid {array w 9.075} {w = 9.075 um is off the 0.01 um grid of a unit}
    fails cmim_array/l_off_grid {array l 9.085} {l = 9.085 um is off the 0.01 um grid of a unit}
    fails cmim_array/w_garbled {array w 9u} {w must be a number, got '9u'}
    fails cmim_array/l_empty {array l {}} {l must be a number}

    # Least unit that holds a Vmim cut, which depends on the plate inset
    passes cmim_array/l_at_vmim_close {array l 2.18 spacing 0.60}
    fails cmim_array/l_below_vmim_close {array l 2.17 spacing 0.60} {l = 2.17 um is below the minimum 2.18 um at spacing 0.60 um}
    passes cmim_array/l_at_vmim_wide {array l 1.54 spacing 1.24}
    fails cmim_array/l_below_vmim_wide {array l 1.53 spacing 1.24} {l = 1.53 um is below the minimum 1.54 um at spacing 1.24 um}
    equals cmim_array/inset_close {olive::cmim_array::plate_inset 0.60} 0.520
    equals cmim_array/inset_between {olive::cmim_array::plate_inset 0.61} 0.515
    equals cmim_array/inset_wide {olive::cmim_array::plate_inset 1.24} 0.200
    equals cmim_array/inset_wider {olive::cmim_array::plate_inset 2.0} 0.200
    equals cmim_array/least_side {list [olive::cmim_array::least_side 0.60] [olive::cmim_array::least_side 1.74]} {2.180 1.540}

    # Top-plate pitch along a row
    passes cmim_array/pitch_at_min_close {array w 2.68 spacing 0.60}
    fails cmim_array/pitch_below_min_close {array w 2.67 spacing 0.60} {w \+ spacing = 3.27 um is below the minimum 3.28 um}
    passes cmim_array/smallest_unit {array w 1.54 l 1.54 spacing 1.74}
    fails cmim_array/pitch_below_min_wide {array w 1.54 l 1.54 spacing 1.735} {w \+ spacing = 3.275 um is below the minimum 3.28 um}

    # Rows and columns
    passes cmim_array/rows_at_max {array rows 16 columns 8 pattern [lrepeat 16 AAAAAAAA]}
    fails cmim_array/rows_above_max {array rows 17 columns 8 pattern [lrepeat 17 AAAAAAAA]} {rows = 17 is above the maximum 16}
    fails cmim_array/rows_zero {array rows 0 pattern {}} {rows = 0 is below the minimum 1}
    fails cmim_array/rows_garbled {array rows one} {rows must be a whole number, got 'one'}
    passes cmim_array/columns_at_max {array columns 16 pattern ABBAABBAABBAABBA}
    fails cmim_array/columns_above_max {array columns 17 pattern AAAAAAAAAAAAAAAAA} {columns = 17 is above the maximum 16}
    fails cmim_array/columns_zero {array columns 0 pattern {{}}} {columns = 0 is below the minimum 1}
    passes cmim_array/one_unit {array rows 1 columns 1 pattern A}

    # MIM area of the whole array, dummies counted
    passes cmim_array/area_at_max {array rows 16 columns 16 pattern [lrepeat 16 [string repeat A 16]] dummy_ring 0 w 26.13 l 26.13}
    fails cmim_array/area_above_max {array rows 16 columns 16 pattern [lrepeat 16 [string repeat A 16]] dummy_ring 0 w 26.14 l 26.14} {the array holds 174925 um2 of MIM, dummies included, above the maximum 174800 um2 that MIM.gR recommends}
    passes cmim_array/area_at_max_ring {array rows 16 columns 16 pattern [lrepeat 16 [string repeat A 16]] dummy_ring 1 w 23.22 l 23.22}
    fails cmim_array/area_above_max_ring {array rows 16 columns 16 pattern [lrepeat 16 [string repeat A 16]] dummy_ring 1 w 23.23 l 23.23} {the array holds 174841 um2 of MIM}

    # Pattern shape and letters
    fails cmim_array/pattern_short {array rows 2} {pattern holds 1 rows of units, but rows = 2}
    fails cmim_array/pattern_long {array pattern {ABBAABBA ABBAABBA}} {pattern holds 2 rows of units, but rows = 1}
    fails cmim_array/pattern_narrow {array columns 9} {pattern row 1 'ABBAABBA' has 8 units, but columns = 9}
    fails cmim_array/pattern_wide {array rows 2 columns 4 pattern {ABBA BAABA}} {pattern row 2 'BAABA' has 5 units, but columns = 4}
    fails cmim_array/pattern_letter {array pattern ABCAABBA} {pattern row 1 'ABCAABBA' holds a letter other than A and B}
    fails cmim_array/pattern_lower_case {array pattern abbaabba} {holds a letter other than A and B}
    fails cmim_array/pattern_garbled {array pattern "ABBA \{BAAB"} {pattern must be a list of rows}
    fails cmim_array/pattern_no_a {array pattern BBBBBBBB} {pattern holds no A}

    # Unit counts, unequal in both orders
    fails cmim_array/more_a {array columns 4 pattern AABA} {pattern holds 3 units of A and 1 of B, which must be equal}
    fails cmim_array/more_b {array columns 4 pattern ABBB} {pattern holds 1 units of A and 3 of B, which must be equal}

    # Common centroid, off centre in x, in y and in both mirror images
    passes cmim_array/centroid_checkerboard {array rows 2 columns 4 pattern {ABAB BABA}}
    passes cmim_array/centroid_quad {array rows 2 columns 2 pattern {AB BA}}
    fails cmim_array/centroid_row {array pattern AABBAABB} {pattern is not common centroid: A at column 3.50, row 1.00, B at column 5.50}
    fails cmim_array/centroid_row_mirrored {array pattern BBAABBAA} {pattern is not common centroid: A at column 5.50}
    fails cmim_array/centroid_y {array rows 2 columns 4 pattern {AAAA BBBB}} {A at column 2.50, row 1.00, B at column 2.50, row 2.00, but the centre is column 2.5, row 1.5}
    fails cmim_array/centroid_y_mirrored {array rows 2 columns 4 pattern {BBBB AAAA}} {A at column 2.50, row 2.00}
    fails cmim_array/centroid_x {array rows 2 columns 4 pattern {AABB ABBA}} {pattern is not common centroid: A at column 2.00, row 1.50}
    fails cmim_array/centroid_x_left_right {array rows 2 columns 4 pattern {BBAA ABBA}} {pattern is not common centroid: A at column 3.00, row 1.50}
    fails cmim_array/centroid_x_top_bottom {array rows 2 columns 4 pattern {ABBA AABB}} {pattern is not common centroid: A at column 2.00, row 1.50}

    # Keys
    fails cmim_array/key_missing {olive::cmim_array::check [dict remove [olive::cmim_array::defaults] pattern]} {missing parameter 'pattern'}
    fails cmim_array/key_unknown {array ring 1} {unknown parameter 'ring'}
    fails cmim_array/not_a_dictionary {olive::cmim_array::check {w 9.08 l}} {must be a dictionary}

    # Intended netlist, top plate first and no dummies
    equals cmim_array/netlist_pair {
        set lines [split [olive::cmim_array::netlist cell [array]] \n]
        list [lindex $lines 0] [lindex $lines 1] [lindex $lines 5] [llength $lines] [lindex $lines end]
    } [list ".subckt cell A B BOT" "XCA1 A BOT cap_cmim w=9.08u l=9.08u" \
           "XCB1 B BOT cap_cmim w=9.08u l=9.08u" 10 ".ends cell"]
    equals cmim_array/netlist_single {
        set lines [split [olive::cmim_array::netlist cell [array rows 2 columns 3 pattern {AAA AAA} w 6.0 l 8.0]] \n]
        list [lindex $lines 0] [lindex $lines 1] [llength $lines]
    } [list ".subckt cell A BOT" "XCA1 A BOT cap_cmim w=6.0u l=8.0u" 8]
    fails cmim_array/netlist_checks {olive::cmim_array::netlist cell [dict merge [olive::cmim_array::defaults] {spacing 0.5}]} {spacing = 0.5 um is below}
}
