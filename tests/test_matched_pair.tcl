# matched_pair parameter check

namespace eval test_matched_pair {
    namespace path ::harness

    proc pair {args} {
        return [olive::matched_pair::check [dict merge [olive::matched_pair::defaults] $args]]
    }

    passes matched_pair/defaults {pair}
    passes matched_pair/pmos {pair type pmos}
    fails matched_pair/type_unknown {pair type bjt} {type must be one of nmos, pmos}

    # Width at and just past each limit
    passes matched_pair/w_at_min {pair w 0.30}
    fails matched_pair/w_below_min {pair w 0.295} {w = 0.295 um is below the minimum 0.30 um of sg13_hv_nmos}
    passes matched_pair/w_at_max {pair w 10.0}
    fails matched_pair/w_above_max {pair w 10.005} {w = 10.005 um is above the maximum 10.0 um}
    fails matched_pair/w_off_grid {pair w 2.002} {w = 2.002 um is off the kit's 0.005 um grid}
    fails matched_pair/w_garbled {pair w 2u} {w must be a number in um, got '2u'}
    fails matched_pair/w_empty {pair w {}} {w must be a number}
    fails matched_pair/w_hex {pair w 0x2} {w must be a number in um, got '0x2'}
    fails matched_pair/w_nan {pair w NaN} {w must be a number in um, got 'NaN'}
    fails matched_pair/w_padded {pair w { 2.0}} {w must be a number in um}

    # Length limits differ between the two devices
    passes matched_pair/nmos_l_at_min {pair l 0.45}
    fails matched_pair/nmos_l_below_min {pair l 0.445} {l = 0.445 um is below the minimum 0.45 um of sg13_hv_nmos}
    passes matched_pair/pmos_l_at_min {pair type pmos l 0.40}
    fails matched_pair/pmos_l_below_min {pair type pmos l 0.395} {l = 0.395 um is below the minimum 0.40 um of sg13_hv_pmos}
    passes matched_pair/l_at_max {pair l 10.0}
    fails matched_pair/l_above_max {pair l 10.005} {l = 10.005 um is above the maximum 10.0 um}

    # Finger count
    passes matched_pair/fingers_at_min {pair fingers 1}
    passes matched_pair/fingers_two {pair fingers 2}
    fails matched_pair/fingers_zero {pair fingers 0} {fingers = 0 is below the minimum 1}
    fails matched_pair/fingers_odd {pair fingers 3} {fingers = 3 must be even or 1}
    fails matched_pair/quad_single_finger {pair form quad fingers 1} {form quad needs an even finger count}
    passes matched_pair/wells_single_finger {pair type pmos form wells source split fingers 1}
    equals matched_pair/single_pattern {olive::matched_pair::pattern [pair fingers 1]} {dummy A B dummy}
    passes matched_pair/fingers_at_max {pair fingers 64}
    fails matched_pair/fingers_above_max {pair fingers 66} {fingers = 66 is above the maximum 64}
    fails matched_pair/fingers_fraction {pair fingers 2.0} {fingers must be a whole number, got '2.0'}
    fails matched_pair/fingers_garbled {pair fingers two} {fingers must be a whole number}
    fails matched_pair/fingers_octal {pair fingers 010} {fingers must be a whole number, got '010'}

    # Dummies, source mode, tie and form
    passes matched_pair/dummies_at_min {pair dummies 1}
    fails matched_pair/dummies_zero {pair dummies 0} {dummies = 0 is below the minimum 1}
    passes matched_pair/dummies_at_max {pair dummies 4}
    fails matched_pair/dummies_above_max {pair dummies 5} {dummies = 5 is above the maximum 4}
    passes matched_pair/source_split {pair source split}
    fails matched_pair/source_unknown {pair source common} {source must be one of shared, split}
    passes matched_pair/tie_off {pair tie 0}
    fails matched_pair/tie_garbled {pair tie yes} {tie must be one of 0, 1}
    fails matched_pair/form_unknown {pair form ring} {form must be one of pair, quad, wells}

    # Form quad and its cross-coupled finger width
    passes matched_pair/quad {pair type pmos form quad w2 2.1}
    passes matched_pair/quad_equal_widths {pair type pmos form quad}
    passes matched_pair/quad_w2_at_min {pair form quad w2 0.30}
    fails matched_pair/quad_w2_below_min {pair form quad w2 0.295} {w2 = 0.295 um is below the minimum 0.30 um}
    passes matched_pair/quad_w2_at_max {pair form quad w2 10.0}
    fails matched_pair/quad_w2_above_max {pair form quad w2 10.005} {w2 = 10.005 um is above the maximum 10.0 um}
    fails matched_pair/quad_w2_garbled {pair form quad w2 2.1u} {w2 must be a number in um, got '2.1u'}
    fails matched_pair/quad_split {pair form quad source split} {form quad shares one source node, so source must be shared}
    fails matched_pair/pair_w2 {pair w2 2.1} {w2 is the finger width of the cross-coupled devices of form quad}

    # Form wells, one NWell a device
    passes matched_pair/wells {pair type pmos form wells source split}
    fails matched_pair/wells_nmos {pair form wells source split} {form wells puts each device in an NWell of its own, so type must be pmos}
    fails matched_pair/wells_shared {pair type pmos form wells} {so source must be split, got 'shared'}
    fails matched_pair/wells_untied {pair type pmos form wells source split tie 0} {form wells needs tie 1}

    # Buses over the fingers, three of them for a shared source and four for a split one
    passes matched_pair/buses_beside {pair buses beside}
    passes matched_pair/buses_over {pair buses over}
    fails matched_pair/buses_unknown {pair buses above} {buses must be one of beside, over, got 'above'}
    fails matched_pair/buses_empty {pair buses {}} {buses must be one of beside, over, got ''}
    equals matched_pair/over_minimum_3 {olive::over_minimum 3} 1.45
    equals matched_pair/over_minimum_4 {olive::over_minimum 4} 1.96
    passes matched_pair/over_shared_w_at_min {pair buses over w 1.45}
    fails matched_pair/over_shared_w_below_min {pair buses over w 1.445} \
        {w = 1.445 um is below the minimum 1.45 um for buses over, which must hold 3 Metal2 buses inside the finger}
    passes matched_pair/over_split_w_at_min {pair buses over source split w 1.96}
    fails matched_pair/over_split_w_below_min {pair buses over source split w 1.955} \
        {w = 1.955 um is below the minimum 1.96 um for buses over, which must hold 4 Metal2 buses}
    passes matched_pair/over_wells_w_at_min {pair type pmos form wells source split buses over w 1.96}
    fails matched_pair/over_wells_w_below_min {pair type pmos form wells source split buses over w 1.955} \
        {w = 1.955 um is below the minimum 1.96 um for buses over}
    passes matched_pair/over_quad_w2_at_min {pair type pmos form quad buses over w 2.05 w2 1.45}
    fails matched_pair/over_quad_w2_below_min {pair type pmos form quad buses over w 2.05 w2 1.445} \
        {w2 = 1.445 um is below the minimum 1.45 um for buses over}
    fails matched_pair/over_narrowest_finger {pair buses over w 0.30} {w = 0.30 um is below the minimum 1.45 um}
    passes matched_pair/beside_narrowest_finger {pair buses beside w 0.30}

    # Bus centres keep the kit's Metal2 space and stay between the via limits
    equals matched_pair/over_levels_tight {olive::over_levels 0.0 1.53 4} {0.000 0.510 1.020 1.530}
    equals matched_pair/over_levels_spread {olive::over_levels -4.435 4.625 3} {-4.435 0.095 4.625}
    equals matched_pair/over_levels_odd_spare {olive::over_levels 0.0 1.035 3} {0.000 0.515 1.030}
    fails matched_pair/over_levels_too_short {olive::over_levels 0.0 1.525 4} {cannot hold 4 buses over the fingers}

    # Dummy gate length, from the device's minimum up to l
    passes matched_pair/dummy_l_empty {pair dummy_l {}}
    passes matched_pair/nmos_dummy_l_at_min {pair dummy_l 0.45}
    fails matched_pair/nmos_dummy_l_below_min {pair dummy_l 0.445} {dummy_l = 0.445 um is below the minimum 0.45 um of sg13_hv_nmos}
    passes matched_pair/pmos_dummy_l_at_min {pair type pmos dummy_l 0.40}
    fails matched_pair/pmos_dummy_l_below_min {pair type pmos dummy_l 0.395} {dummy_l = 0.395 um is below the minimum 0.40 um of sg13_hv_pmos}
    passes matched_pair/dummy_l_at_l {pair l 10.0 dummy_l 10.0}
    fails matched_pair/dummy_l_above_l {pair l 4.0 dummy_l 4.005} {dummy_l = 4.005 um is above the maximum 4.0 um, the length l of the devices}
    fails matched_pair/dummy_l_off_grid {pair dummy_l 0.502} {dummy_l = 0.502 um is off the kit's 0.005 um grid}
    fails matched_pair/dummy_l_garbled {pair dummy_l 1.0um} {dummy_l must be a number in um, got '1.0um'}
    fails matched_pair/dummy_l_hex {pair dummy_l 0x1} {dummy_l must be a number in um, got '0x1'}
    equals matched_pair/dummy_l_resolved {olive::dummy_length matched_pair [pair l 4.0] [olive::device nmos]} 4.0
    equals matched_pair/dummy_l_given {olive::dummy_length matched_pair [pair l 4.0 dummy_l 1.0] [olive::device nmos]} 1.0
    equals matched_pair/netlist_short_dummy {
        lrange [split [olive::matched_pair::netlist cell [pair l 10.0 dummy_l 1.0 buses over]] \n] 1 2
    } [list "XMA DA GA S B sg13_hv_nmos w=4.000u l=10.0u ng=2" "XMB DB GB S B sg13_hv_nmos w=4.000u l=10.0u ng=2"]

    # Keys, where buses and dummy_l may be left out
    foreach key {buses dummy_l} {
        equals matched_pair/key_optional_$key {
            dict get [olive::matched_pair::check [dict remove [olive::matched_pair::defaults] $key]] $key
        } [dict get [olive::matched_pair::defaults] $key]
    }
    fails matched_pair/key_missing {olive::matched_pair::check [dict remove [olive::matched_pair::defaults] l]} {missing parameter 'l'}
    fails matched_pair/key_unknown {pair width 2} {unknown parameter 'width'}
    fails matched_pair/not_a_dictionary {olive::matched_pair::check {type nmos w}} {must be a dictionary}

    # Finger order is common centroid, with the dummies at both ends
    proc centroid {order role} {
        set sum 0
        set count 0
        foreach index [lsearch -all $order $role] {
            incr sum $index
            incr count
        }
        return [expr {double($sum) / $count}]
    }
    foreach fingers {2 4 6 8} {
        equals matched_pair/centroid_$fingers {
            set order [olive::matched_pair::pattern [pair fingers $fingers dummies 2]]
            list [expr {[centroid $order A] == [centroid $order B]}] \
                [llength [lsearch -all $order A]] [llength [lsearch -all $order B]] \
                [lrange $order 0 1] [lrange $order end-1 end]
        } [list 1 $fingers $fingers {dummy dummy} {dummy dummy}]
    }

    # Form quad gives all four devices one centroid
    foreach fingers {2 4 6} {
        equals matched_pair/quad_centroid_$fingers {
            set order [olive::matched_pair::pattern [pair form quad fingers $fingers]]
            set centres [lmap role {A1 A2 B1 B2} {centroid $order $role}]
            list [llength [lsort -unique $centres]] [lmap role {A1 A2 B1 B2} {llength [lsearch -all $order $role]}]
        } [list 1 [lrepeat 4 $fingers]]
    }

    # Form wells mirrors A onto B about the gap
    equals matched_pair/wells_mirrored {
        set order [olive::matched_pair::pattern [pair type pmos form wells source split fingers 4 dummies 2]]
        set gap [lsearch $order gap]
        list [expr {[llength $order] - 1 - $gap == $gap}] \
            [string map {B A} [lreverse [lrange $order [expr {$gap + 1}] end]]] [lrange $order 0 [expr {$gap - 1}]]
    } [list 1 {dummy dummy A A A A dummy dummy} {dummy dummy A A A A dummy dummy}]

    # Intended netlist sums the fingers of each device
    equals matched_pair/netlist_split {
        lrange [split [olive::matched_pair::netlist cell [pair fingers 4 source split]] \n] 0 2
    } [list ".subckt cell DA DB GA GB SA SB B" \
           "XMA DA GA SA B sg13_hv_nmos w=8.000u l=1.0u ng=4" \
           "XMB DB GB SB B sg13_hv_nmos w=8.000u l=1.0u ng=4"]
    equals matched_pair/netlist_quad {
        lrange [split [olive::matched_pair::netlist cell [pair type pmos form quad w2 2.1 fingers 2]] \n] 0 4
    } [list ".subckt cell DA DB S B" \
           "XMA1 DA DA S B sg13_hv_pmos w=4.000u l=1.0u ng=2" \
           "XMB1 DB DB S B sg13_hv_pmos w=4.000u l=1.0u ng=2" \
           "XMA2 DA DB S B sg13_hv_pmos w=4.200u l=1.0u ng=2" \
           "XMB2 DB DA S B sg13_hv_pmos w=4.200u l=1.0u ng=2"]
    equals matched_pair/netlist_wells {
        lrange [split [olive::matched_pair::netlist cell [pair type pmos form wells source split]] \n] 0 2
    } [list ".subckt cell DA DB GA GB SA SB" \
           "XMA DA GA SA SA sg13_hv_pmos w=4.000u l=1.0u ng=2" \
           "XMB DB GB SB SB sg13_hv_pmos w=4.000u l=1.0u ng=2"]
    fails matched_pair/netlist_checks {olive::matched_pair::netlist cell [dict merge [olive::matched_pair::defaults] {w 0.1}]} {w = 0.1 um is below}
}
