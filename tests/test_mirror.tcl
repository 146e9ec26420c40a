# mirror parameter check and finger order

namespace eval test_mirror {
    namespace path ::harness

    proc mirror {args} {
        return [olive::mirror::check [dict merge [olive::mirror::defaults] $args]]
    }

    passes mirror/defaults {mirror}
    passes mirror/pmos {mirror type pmos}
    fails mirror/type_unknown {mirror type npn} {type must be one of nmos, pmos}

    # Width at and just past each limit
    passes mirror/w_at_min {mirror w 0.30}
    fails mirror/w_below_min {mirror w 0.295} {w = 0.295 um is below the minimum 0.30 um of sg13_hv_nmos}
    passes mirror/w_at_max {mirror w 10.0}
    fails mirror/w_above_max {mirror w 10.005} {w = 10.005 um is above the maximum 10.0 um}
    fails mirror/w_off_grid {mirror w 2.002} {w = 2.002 um is off the kit's 0.005 um grid}
    fails mirror/w_garbled {mirror w 2u} {w must be a number in um, got '2u'}
    fails mirror/w_empty {mirror w {}} {w must be a number in um}
    fails mirror/w_nan {mirror w NaN} {w must be a number in um, got 'NaN'}
    fails mirror/w_hex {mirror w 0x2} {w must be a number in um, got '0x2'}
    fails mirror/w_padded {mirror w { 2.0}} {w must be a number in um}
    fails mirror/w_negative {mirror w -2.0} {w = -2.0 um is below the minimum 0.30 um}

    # Length limits differ between the two devices
    passes mirror/nmos_l_at_min {mirror l 0.45}
    fails mirror/nmos_l_below_min {mirror l 0.445} {l = 0.445 um is below the minimum 0.45 um of sg13_hv_nmos}
    passes mirror/pmos_l_at_min {mirror type pmos l 0.40}
    fails mirror/pmos_l_below_min {mirror type pmos l 0.395} {l = 0.395 um is below the minimum 0.40 um of sg13_hv_pmos}
    passes mirror/l_at_max {mirror l 10.0}
    fails mirror/l_above_max {mirror l 10.005} {l = 10.005 um is above the maximum 10.0 um}
    fails mirror/l_off_grid {mirror l 1.001} {l = 1.001 um is off the kit's 0.005 um grid}
    fails mirror/l_garbled {mirror l long} {l must be a number in um, got 'long'}

    # Cascode length, checked whether or not the cascode is drawn
    passes mirror/nmos_cascode_l_at_min {mirror cascode 1 cascode_l 0.45}
    fails mirror/nmos_cascode_l_below_min {mirror cascode 1 cascode_l 0.445} {cascode_l = 0.445 um is below the minimum 0.45 um of sg13_hv_nmos}
    passes mirror/pmos_cascode_l_at_min {mirror type pmos cascode 1 cascode_l 0.40}
    fails mirror/pmos_cascode_l_below_min {mirror type pmos cascode 1 cascode_l 0.395} {cascode_l = 0.395 um is below the minimum 0.40 um of sg13_hv_pmos}
    passes mirror/cascode_l_at_max {mirror cascode 1 cascode_l 10.0}
    fails mirror/cascode_l_above_max {mirror cascode 1 cascode_l 10.005} {cascode_l = 10.005 um is above the maximum 10.0 um}
    fails mirror/cascode_l_off_grid {mirror cascode 1 cascode_l 0.502} {cascode_l = 0.502 um is off the kit's 0.005 um grid}
    fails mirror/cascode_l_unused_below_min {mirror cascode 0 cascode_l 0.1} {cascode_l = 0.1 um is below the minimum}
    fails mirror/cascode_l_garbled {mirror cascode 1 cascode_l 1.0.0} {cascode_l must be a number in um, got '1.0.0'}

    # Input finger count
    passes mirror/input_at_min {mirror input_fingers 1 output_fingers {2}}
    fails mirror/input_zero {mirror input_fingers 0} {input_fingers = 0 is below the minimum 1}
    fails mirror/input_negative {mirror input_fingers -2} {input_fingers = -2 is below the minimum 1}
    passes mirror/input_at_max {mirror input_fingers 64 output_fingers {64}}
    fails mirror/input_above_max {mirror input_fingers 65 output_fingers {1}} {input_fingers = 65 is above the maximum 64}
    fails mirror/input_fraction {mirror input_fingers 2.0} {input_fingers must be a whole number, got '2.0'}
    fails mirror/input_garbled {mirror input_fingers two} {input_fingers must be a whole number, got 'two'}
    fails mirror/input_octal {mirror input_fingers 010} {input_fingers must be a whole number, got '010'}
    fails mirror/input_hex {mirror input_fingers 0x2} {input_fingers must be a whole number, got '0x2'}

    # Output finger counts
    passes mirror/outputs_one {mirror output_fingers {2}}
    fails mirror/outputs_empty {mirror output_fingers {}} {output_fingers must hold at least one output}
    fails mirror/outputs_unbalanced {mirror output_fingers "\{2 4"} {output_fingers must be a list of whole numbers}
    fails mirror/outputs_entry_zero {mirror output_fingers {2 0}} {output_fingers entry 2 = 0 is below the minimum 1}
    passes mirror/outputs_entry_at_max {mirror output_fingers {64}}
    fails mirror/outputs_entry_above_max {mirror output_fingers {66}} {output_fingers entry 1 = 66 is above the maximum 64}
    fails mirror/outputs_entry_garbled {mirror output_fingers {2 four}} {output_fingers entry 2 must be a whole number, got 'four'}
    fails mirror/outputs_entry_fraction {mirror output_fingers {2.5}} {output_fingers entry 1 must be a whole number, got '2.5'}
    passes mirror/outputs_at_max {mirror output_fingers {2 2 2 2 2 2 2 2}}
    fails mirror/outputs_above_max {mirror output_fingers {2 2 2 2 2 2 2 2 2}} {output_fingers holds 9 outputs, above the maximum 8}

    # Row length
    passes mirror/row_at_max {mirror input_fingers 64 output_fingers {32 32}}
    fails mirror/row_above_max {mirror input_fingers 64 output_fingers {32 34}} {the row holds 130 fingers, above the maximum 128}

    # Odd counts, at most one of them
    passes mirror/odd_input_alone {mirror input_fingers 1 output_fingers {2 4}}
    passes mirror/odd_output_alone {mirror input_fingers 2 output_fingers {2 3}}
    fails mirror/odd_input_and_output {mirror input_fingers 1 output_fingers {1}} {hold 2 odd counts \(1, 1\), but a common-centroid row allows at most 1}
    fails mirror/odd_outputs_1_3 {mirror input_fingers 2 output_fingers {1 3}} {hold 2 odd counts \(1, 3\)}
    fails mirror/odd_outputs_3_1 {mirror input_fingers 2 output_fingers {3 1}} {hold 2 odd counts \(3, 1\)}
    fails mirror/odd_three {mirror input_fingers 3 output_fingers {3 3}} {hold 3 odd counts}

    # Cascode, dummies and tie
    passes mirror/cascode_on {mirror cascode 1}
    fails mirror/cascode_garbled {mirror cascode yes} {cascode must be one of 0, 1, got 'yes'}
    fails mirror/cascode_two {mirror cascode 2} {cascode must be one of 0, 1}
    passes mirror/dummies_at_min {mirror dummies 1}
    fails mirror/dummies_zero {mirror dummies 0} {dummies = 0 is below the minimum 1}
    passes mirror/dummies_at_max {mirror dummies 4}
    fails mirror/dummies_above_max {mirror dummies 5} {dummies = 5 is above the maximum 4}
    fails mirror/dummies_garbled {mirror dummies one} {dummies must be a whole number}
    passes mirror/tie_off {mirror tie 0}
    fails mirror/tie_garbled {mirror tie on} {tie must be one of 0, 1}

    # Guard ring of the tie type that fits the device
    passes mirror/nmos_ptap {mirror ring ptap}
    fails mirror/nmos_ntap {mirror ring ntap} {ring must be one of none, ptap for sg13_hv_nmos, got 'ntap'}
    passes mirror/pmos_ntap {mirror type pmos ring ntap}
    fails mirror/pmos_ptap {mirror type pmos ring ptap} {ring must be one of none, ntap for sg13_hv_pmos, got 'ptap'}
    fails mirror/ring_unknown {mirror ring nwell} {ring must be one of none, ptap}

    # Buses over the fingers, S and one a device
    passes mirror/buses_beside {mirror buses beside}
    passes mirror/buses_over {mirror buses over}
    fails mirror/buses_unknown {mirror buses on} {buses must be one of beside, over, got 'on'}
    passes mirror/over_w_at_min {mirror buses over w 1.45}
    fails mirror/over_w_below_min {mirror buses over w 1.445} \
        {w = 1.445 um is below the minimum 1.45 um for buses over, which must hold 3 Metal2 buses inside the finger}
    passes mirror/over_two_outputs_at_min {mirror buses over w 1.96 output_fingers {2 2}}
    fails mirror/over_two_outputs_below_min {mirror buses over w 1.955 output_fingers {2 2}} \
        {w = 1.955 um is below the minimum 1.96 um for buses over, which must hold 4 Metal2 buses}
    passes mirror/over_eight_outputs_at_min {mirror buses over w 5.02 output_fingers {2 2 2 2 2 2 2 2}}
    fails mirror/over_eight_outputs_below_min {mirror buses over w 5.015 output_fingers {2 2 2 2 2 2 2 2}} \
        {w = 5.015 um is below the minimum 5.02 um for buses over, which must hold 10 Metal2 buses}
    fails mirror/over_cascode {mirror buses over cascode 1 w 5.0} {buses over needs cascode 0}
    passes mirror/beside_cascode {mirror buses beside cascode 1}

    # Dummy gate length, from the device's minimum up to l, and only without cascode
    passes mirror/dummy_l_empty {mirror dummy_l {}}
    passes mirror/nmos_dummy_l_at_min {mirror dummy_l 0.45}
    fails mirror/nmos_dummy_l_below_min {mirror dummy_l 0.445} {dummy_l = 0.445 um is below the minimum 0.45 um of sg13_hv_nmos}
    passes mirror/pmos_dummy_l_at_min {mirror type pmos dummy_l 0.40}
    fails mirror/pmos_dummy_l_below_min {mirror type pmos dummy_l 0.395} {dummy_l = 0.395 um is below the minimum 0.40 um of sg13_hv_pmos}
    passes mirror/dummy_l_at_l {mirror l 2.0 dummy_l 2.0}
    fails mirror/dummy_l_above_l {mirror l 2.0 dummy_l 2.005} {dummy_l = 2.005 um is above the maximum 2.0 um, the length l of the devices}
    fails mirror/dummy_l_off_grid {mirror dummy_l 1.001} {dummy_l = 1.001 um is off the kit's 0.005 um grid}
    fails mirror/dummy_l_garbled {mirror dummy_l short} {dummy_l must be a number in um, got 'short'}
    fails mirror/dummy_l_cascode {mirror cascode 1 dummy_l 1.0} {dummy_l must stay empty for cascode 1}
    passes mirror/dummy_l_empty_cascode {mirror cascode 1 dummy_l {}}
    passes mirror/over_short_dummy {mirror type pmos w 3.515 l 10.0 input_fingers 1 output_fingers {4 4} buses over dummy_l 1.0}

    # Keys, where buses and dummy_l may be left out
    foreach key [dict keys [olive::mirror::defaults]] {
        if {$key in {buses dummy_l}} {
            equals mirror/key_optional_$key {
                dict get [olive::mirror::check [dict remove [olive::mirror::defaults] $key]] $key
            } [dict get [olive::mirror::defaults] $key]
            continue
        }
        fails mirror/key_missing_$key {olive::mirror::check [dict remove [olive::mirror::defaults] $key]} "missing parameter '$key'"
    }
    fails mirror/key_unknown {mirror ratio 2} {unknown parameter 'ratio'}
    fails mirror/not_a_dictionary {olive::mirror::check {type nmos w}} {must be a dictionary}

    # Centroid test: twice the index sum equals the count times (slots - 1)
    proc centred {order role} {
        set sum 0
        set count 0
        foreach index [lsearch -exact -all $order $role] {
            incr sum $index
            incr count
        }
        return [expr {$count > 0 && 2 * $sum == $count * ([llength $order] - 1)}]
    }

    proc summary {input outputs dummies} {
        set order [olive::mirror::pattern [mirror input_fingers $input output_fingers $outputs dummies $dummies]]
        set result [list [expr {$order eq [lreverse $order]}]]
        foreach role [concat IN [lmap k [lsearch -all $outputs *] {string cat OUT [incr k]}]] {
            lappend result $role [llength [lsearch -exact -all $order $role]] [centred $order $role]
        }
        lappend result [lrange $order 0 [expr {$dummies - 1}]] [lrange $order end-[expr {$dummies - 1}] end]
        return $result
    }

    proc expected {input outputs dummies} {
        set result [list 1 IN $input 1]
        set k 0
        foreach count $outputs {
            lappend result OUT[incr k] $count 1
        }
        lappend result [lrepeat $dummies dummy] [lrepeat $dummies dummy]
        return $result
    }

    # Every device centred, for several ratios
    foreach {input outputs dummies} {
        1 {2} 1
        2 {2} 1
        2 {4} 2
        1 {4} 1
        2 {2 4} 1
        1 {2 2} 3
        4 {2 6} 1
        3 {2 4 8} 2
        2 {2 2 2 2 2 2 2 2} 1
        64 {32 32} 4
    } {
        equals mirror/centroid_${input}_[join $outputs _] [list summary $input $outputs $dummies] \
            [expected $input $outputs $dummies]
    }

    # Unequal outputs in both orders
    equals mirror/centroid_unequal_2_6 {summary 2 {2 6} 1} [expected 2 {2 6} 1]
    equals mirror/centroid_unequal_6_2 {summary 2 {6 2} 1} [expected 2 {6 2} 1]
    equals mirror/centroid_odd_2_3 {summary 2 {2 3} 1} [expected 2 {2 3} 1]
    equals mirror/centroid_odd_3_2 {summary 2 {3 2} 1} [expected 2 {3 2} 1]

    # Exact orders
    equals mirror/order_1_2 {olive::mirror::pattern [mirror input_fingers 1 output_fingers {2}]} \
        {dummy OUT1 IN OUT1 dummy}
    equals mirror/order_2_4 {olive::mirror::pattern [mirror input_fingers 2 output_fingers {4}]} \
        {dummy OUT1 IN OUT1 OUT1 IN OUT1 dummy}
    equals mirror/order_2_2_4 {olive::mirror::pattern [mirror input_fingers 2 output_fingers {2 4}]} \
        {dummy OUT2 IN OUT1 OUT2 OUT2 OUT1 IN OUT2 dummy}
    equals mirror/order_2_4_2 {olive::mirror::pattern [mirror input_fingers 2 output_fingers {4 2}]} \
        {dummy OUT1 IN OUT2 OUT1 OUT1 OUT2 IN OUT1 dummy}

    # Ports and intended netlist
    equals mirror/ports {olive::mirror::ports [mirror output_fingers {2 4}]} {IN OUT1 OUT2 S B}
    equals mirror/ports_cascode {olive::mirror::ports [mirror cascode 1 output_fingers {2 4}]} {IN OUT1 OUT2 CG S B}
    equals mirror/netlist {
        split [olive::mirror::netlist cell [mirror output_fingers {4}]] \n
    } [list ".subckt cell IN OUT1 S B" \
           "XMIN IN IN S B sg13_hv_nmos w=4.000u l=2.000u ng=2" \
           "XMOUT1 OUT1 IN S B sg13_hv_nmos w=8.000u l=2.000u ng=4" \
           ".ends cell"]
    equals mirror/netlist_cascode {
        split [olive::mirror::netlist cell [mirror type pmos cascode 1 cascode_l 0.5 output_fingers {4}]] \n
    } [list ".subckt cell IN OUT1 CG S B" \
           "XMIN IN_MID IN S B sg13_hv_pmos w=4.000u l=2.000u ng=2" \
           "XCIN IN CG IN_MID B sg13_hv_pmos w=4.000u l=0.500u ng=2" \
           "XMOUT1 OUT1_MID IN S B sg13_hv_pmos w=8.000u l=2.000u ng=4" \
           "XCOUT1 OUT1 CG OUT1_MID B sg13_hv_pmos w=8.000u l=0.500u ng=4" \
           ".ends cell"]
    fails mirror/netlist_checks {olive::mirror::netlist cell [dict merge [olive::mirror::defaults] {l 0.1}]} {l = 0.1 um is below}
}
