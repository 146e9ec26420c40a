# Primitive sample cells

namespace eval olive::samples {
    variable cells {
        mp_nmos_split {
            primitive matched_pair
            params {type nmos w 2.0 l 1.0 fingers 4 dummies 1 source split tie 1 form pair}
        }
        mp_nmos_ring {
            primitive matched_pair
            params {type nmos w 2.0 l 1.0 fingers 2 dummies 1 source shared tie 0 form pair}
            ring ptap
        }
        mp_pmos_ring {
            primitive matched_pair
            params {type pmos w 2.0 l 2.0 fingers 2 dummies 1 source shared tie 1 form pair}
            ring ntap
        }
        mp_nmos_min {
            primitive matched_pair
            params {type nmos w 0.30 l 0.45 fingers 2 dummies 1 source shared tie 1 form pair}
        }
    }
}

proc olive::samples::names {} {
    variable cells
    return [dict keys $cells]
}

proc olive::samples::entry {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "samples: no sample cell '$name' (known: [join [names] {, }])"
    }
    return [dict get $cells $name]
}

proc olive::samples::params {name} {
    set entry [entry $name]
    set primitive [dict get $entry primitive]
    return [dict merge [olive::${primitive}::defaults] [dict get $entry params]]
}

proc olive::samples::netlist {name} {
    set primitive [dict get [entry $name] primitive]
    return [olive::${primitive}::netlist $name [params $name]]
}

# Draw a sample into the current cell, inside its guard ring when it has one.
proc olive::samples::draw {name} {
    set entry [entry $name]
    set primitive [dict get $entry primitive]
    set boxes [olive::${primitive}::draw [params $name]]
    if {![dict exists $entry ring]} {
        return $boxes
    }

    # Ring around the pair, strapped to its bulk rail
    set clearance 0.50
    lassign [dict get $boxes bbox] x1 y1 x2 y2
    set inner [lmap value [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
                               [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]] {olive::snap $value}]
    set ring [olive::guard_ring::draw [dict merge [olive::guard_ring::defaults] \
        [list type [dict get $entry ring] inner $inner net B]]]
    lassign [dict get $boxes B] bx1 by1 bx2 by2
    olive::rect m1 [lindex $inner 0] $by1 $bx1 $by2
    return [dict merge $boxes [list bbox [dict get $ring bbox]]]
}
