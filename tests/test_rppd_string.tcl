# rppd_string parameter check

namespace eval test_rppd_string {
    namespace path ::harness

    proc string_of {args} {
        return [olive::rppd_string::check [dict merge [olive::rppd_string::defaults] $args]]
    }

    passes rppd_string/defaults {string_of}

    # Width at and just past each limit
    passes rppd_string/w_at_min {string_of w 0.50}
    fails rppd_string/w_below_min {string_of w 0.495} {w = 0.495 um is below the minimum 0.50 um of the kit's rppd}
    passes rppd_string/w_at_max {string_of w 1000.0}
    fails rppd_string/w_above_max {string_of w 1000.01} {w = 1000.01 um is above the maximum 1000.0 um of the kit's rppd}
    fails rppd_string/w_off_kit_grid {string_of w 0.502} {w = 0.502 um is off the kit's 0.005 um grid}
    fails rppd_string/w_off_centre_grid {string_of w 0.505} {w = 0.505 um is off the 0.01 um grid}
    passes rppd_string/w_on_centre_grid {string_of w 0.51}
    fails rppd_string/w_garbled {string_of w 0.5u} {w must be a number in um, got '0.5u'}
    fails rppd_string/w_empty {string_of w {}} {w must be a number}

    # Segment length at and just past each limit
    passes rppd_string/l_at_min {string_of l 0.50}
    fails rppd_string/l_below_min {string_of l 0.495} {l = 0.495 um is below the minimum 0.50 um of the kit's rppd}
    passes rppd_string/l_at_max {string_of l 1000.0}
    fails rppd_string/l_above_max {string_of l 1000.01} {l = 1000.01 um is above the maximum 1000.0 um of the kit's rppd}
    fails rppd_string/l_off_kit_grid {string_of l 10.003} {l = 10.003 um is off the kit's 0.005 um grid}
    fails rppd_string/l_off_centre_grid {string_of l 10.005} {l = 10.005 um is off the 0.01 um grid}
    fails rppd_string/l_garbled {string_of l ten} {l must be a number in um, got 'ten'}

    # Segment count
    passes rppd_string/segments_at_min {string_of segments 1}
    fails rppd_string/segments_zero {string_of segments 0} {segments = 0 is below the minimum 1}
    fails rppd_string/segments_negative {string_of segments -2} {segments = -2 is below the minimum 1}
    passes rppd_string/segments_at_max {string_of segments 64}
    fails rppd_string/segments_above_max {string_of segments 65} {segments = 65 is above the maximum 64}
    fails rppd_string/segments_fraction {string_of segments 8.0} {segments must be a whole number, got '8.0'}
    fails rppd_string/segments_garbled {string_of segments eight} {segments must be a whole number, got 'eight'}
    fails rppd_string/segments_empty {string_of segments {}} {segments must be a whole number}

    # Dummies at each end
    passes rppd_string/dummies_at_min {string_of dummies 0}
    fails rppd_string/dummies_negative {string_of dummies -1} {dummies = -1 is below the minimum 0}
    passes rppd_string/dummies_at_max {string_of dummies 4}
    fails rppd_string/dummies_above_max {string_of dummies 5} {dummies = 5 is above the maximum 4}
    fails rppd_string/dummies_garbled {string_of dummies one} {dummies must be a whole number, got 'one'}

    # Keys
    foreach key {w l segments dummies} {
        fails rppd_string/key_missing_$key {olive::rppd_string::check [dict remove [olive::rppd_string::defaults] $key]} "missing parameter '$key'"
    }
    fails rppd_string/key_unknown {string_of width 0.5} {unknown parameter 'width'}
    fails rppd_string/not_a_dictionary {olive::rppd_string::check {w 0.5 l}} {must be a dictionary}

    # Column order and the ends that the straps join
    equals rppd_string/columns {olive::rppd_string::columns [string_of segments 3 dummies 2]} \
        {dummy dummy segment segment segment dummy dummy}
    equals rppd_string/columns_no_dummies {olive::rppd_string::columns [string_of segments 2 dummies 0]} \
        {segment segment}
    equals rppd_string/joint_ends {lmap index {0 1 2 3} {olive::rppd_string::joint_end $index}} \
        {top bottom top bottom}

    # Intended netlist: one instance per segment, no dummies, no m
    equals rppd_string/netlist_three {
        split [olive::rppd_string::netlist cell [string_of segments 3 dummies 2]] \n
    } [list ".subckt cell A B SUB" \
           "XR1 A n1 SUB rppd w=0.50u l=10.0u b=0" \
           "XR2 n1 n2 SUB rppd w=0.50u l=10.0u b=0" \
           "XR3 n2 B SUB rppd w=0.50u l=10.0u b=0" \
           ".ends cell"]
    equals rppd_string/netlist_one {
        lindex [split [olive::rppd_string::netlist cell [string_of segments 1]] \n] 1
    } "XR1 A B SUB rppd w=0.50u l=10.0u b=0"
    fails rppd_string/netlist_checks {olive::rppd_string::netlist cell [string_of l 0.2]} {l = 0.2 um is below}
}
