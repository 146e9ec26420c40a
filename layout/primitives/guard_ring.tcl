# Guard ring primitive

namespace eval olive::guard_ring {}

proc olive::guard_ring::defaults {} {
    return {type ptap inner {0 0 10 10} width 0.50 net B}
}

proc olive::guard_ring::check {params} {
    set cell guard_ring
    olive::require_keys $cell [defaults] $params

    olive::choice $cell $params type {ptap ntap}

    # A tie strip holds one row of 0.16 um contacts with 0.07 um of diffusion around it.
    olive::length $cell $params width 0.30 5.0 "a tie strip with one contact row"

    set inner [dict get $params inner]
    if {[catch {llength $inner} count] || $count != 4} {
        olive::fail $cell "inner must be four numbers {x1 y1 x2 y2} in um, got '$inner'"
    }
    foreach value $inner corner {x1 y1 x2 y2} {
        if {![olive::decimal $value]} {
            olive::fail $cell "inner $corner must be a number in um, got '$value'"
        }
        if {![olive::on_grid $value]} {
            olive::fail $cell "inner $corner = $value um is off the kit's 0.005 um grid"
        }
    }
    lassign $inner x1 y1 x2 y2
    if {$x2 - $x1 < 1.0 - 1e-9 || $y2 - $y1 < 1.0 - 1e-9} {
        olive::fail $cell "inner box must be at least 1.0 um on each side, got [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um"
    }

    set net [dict get $params net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        olive::fail $cell "net must be a name of letters, digits and underscores, got '$net'"
    }
    return $params
}

# Paint the ring around its inner box and return the ring's boxes.
proc olive::guard_ring::draw {params} {
    set params [check $params]
    lassign [dict get $params inner] x1 y1 x2 y2
    set width [dict get $params width]
    set ntap [expr {[dict get $params type] eq "ntap"}]
    set diffusion [expr {$ntap ? "hvnsd" : "hvpsd"}]
    set contact [expr {$ntap ? "hvnsc" : "hvpsc"}]

    set X1 [expr {$x1 - $width}]
    set Y1 [expr {$y1 - $width}]
    set X2 [expr {$x2 + $width}]
    set Y2 [expr {$y2 + $width}]
    set sides [list \
        [list $X1 $Y1 $X2 $y1] \
        [list $X1 $y2 $X2 $Y2] \
        [list $X1 $y1 $x1 $y2] \
        [list $x2 $y1 $X2 $y2]]

    # Tie diffusion and metal
    foreach side $sides {
        olive::rect $diffusion {*}$side
        olive::rect m1 {*}$side
    }

    # Contact rows, inset by the diffusion enclosure
    set inset 0.07
    set a1 [expr {$X1 + $inset}]
    set b1 [expr {$Y1 + $inset}]
    set a2 [expr {$X2 - $inset}]
    set b2 [expr {$Y2 - $inset}]
    set i1 [expr {$x1 - $inset}]
    set j1 [expr {$y1 - $inset}]
    set i2 [expr {$x2 + $inset}]
    set j2 [expr {$y2 + $inset}]
    foreach side [list [list $a1 $b1 $a2 $j1] [list $a1 $j2 $a2 $b2] \
                      [list $a1 $j1 $i1 $j2] [list $i2 $j1 $a2 $j2]] {
        olive::rect $contact {*}$side
    }

    # NWell over the ring and everything inside it
    set bbox [list $X1 $Y1 $X2 $Y2]
    if {$ntap} {
        set bbox [list [expr {$X1 - 0.62}] [expr {$Y1 - 0.62}] [expr {$X2 + 0.62}] [expr {$Y2 + 0.62}]]
        olive::rect nwell {*}$bbox
    }

    olive::pin [dict get $params net] m1 {*}[lindex $sides 0]
    return [dict create ring [lindex $sides 0] left [lindex $sides 2] bbox $bbox]
}
