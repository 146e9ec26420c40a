# Primitive sample cells

namespace eval olive::samples {
    variable cells [dict create]
}

# Add one sample cell: its primitive, its parameters and any extras the drawing reads
proc olive::samples::add {name entry} {
    variable cells
    if {[dict exists $cells $name]} {
        error "samples: '$name' is defined twice"
    }
    dict set cells $name $entry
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

    # Ring around the cell, strapped to its bulk rail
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

# Source the primitives and every sample table, from a script in any folder
proc olive::samples::load_all {root} {
    set primitives [file join $root layout primitives]
    uplevel #0 [list source [file join $primitives common.tcl]]
    foreach path [lsort [glob [file join $primitives *.tcl]]] {
        if {[file tail $path] ne "common.tcl"} {
            uplevel #0 [list source $path]
        }
    }
    foreach path [lsort [glob -nocomplain [file join $root layout samples *.tcl]]] {
        uplevel #0 [list source $path]
    }
}
