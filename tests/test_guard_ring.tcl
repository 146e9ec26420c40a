# guard_ring parameter check

namespace eval test_guard_ring {
    namespace path ::harness

    proc ring {args} {
        return [olive::guard_ring::check [dict merge [olive::guard_ring::defaults] $args]]
    }

    passes guard_ring/defaults {ring}
    passes guard_ring/ntap {ring type ntap}
    fails guard_ring/type_unknown {ring type nwell} {type must be one of ptap, ntap}

    # Ring width at and just past each limit
    passes guard_ring/width_at_min {ring width 0.30}
    fails guard_ring/width_below_min {ring width 0.295} {width = 0.295 um is below the minimum 0.30 um}
    passes guard_ring/width_at_max {ring width 5.0}
    fails guard_ring/width_above_max {ring width 5.005} {width = 5.005 um is above the maximum 5.0 um}
    fails guard_ring/width_off_grid {ring width 0.501} {off the kit's 0.005 um grid}
    fails guard_ring/width_garbled {ring width wide} {width must be a number in um, got 'wide'}

    # Inner box
    passes guard_ring/inner_at_min {ring inner {0 0 1.0 1.0}}
    fails guard_ring/inner_narrow {ring inner {0 0 0.995 5}} {inner box must be at least 1.0 um on each side}
    fails guard_ring/inner_short {ring inner {0 0 5 0.995}} {inner box must be at least 1.0 um on each side}
    fails guard_ring/inner_x_reversed {ring inner {5 0 0 5}} {inner box must be at least 1.0 um}
    fails guard_ring/inner_y_reversed {ring inner {0 5 5 0}} {inner box must be at least 1.0 um}
    fails guard_ring/inner_empty {ring inner {2 2 2 2}} {inner box must be at least 1.0 um}
    fails guard_ring/inner_three {ring inner {0 0 5}} {inner must be four numbers}
    fails guard_ring/inner_garbled {ring inner {0 0 5 five}} {inner y2 must be a number in um, got 'five'}
    fails guard_ring/inner_hex {ring inner {0 0 0x10 5}} {inner x2 must be a number in um, got '0x10'}
    fails guard_ring/width_nan {ring width NaN} {width must be a number in um, got 'NaN'}
    fails guard_ring/inner_off_grid {ring inner {0 0 5.001 5}} {inner x2 = 5.001 um is off the kit's 0.005 um grid}
    fails guard_ring/inner_unbalanced {ring inner "0 \{0 5 5"} {inner must be four numbers}

    # Net name
    passes guard_ring/net_vss {ring net vss}
    fails guard_ring/net_empty {ring net {}} {net must be a name}
    fails guard_ring/net_digit {ring net 1b} {net must be a name}

    # Keys
    fails guard_ring/key_missing {olive::guard_ring::check [dict remove [olive::guard_ring::defaults] width]} {missing parameter 'width'}
    fails guard_ring/key_unknown {ring tie ptap} {unknown parameter 'tie'}
}
