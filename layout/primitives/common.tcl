# Shared primitive helpers

namespace eval olive {
    variable grid 0.005
    variable devices {
        nmos {model sg13_hv_nmos wmin 0.30 wmax 10.0 lmin 0.45 lmax 10.0}
        pmos {model sg13_hv_pmos wmin 0.30 wmax 10.0 lmin 0.40 lmax 10.0}
    }
}

# Parameter checks
#
# Each check raises an error whose message starts with the primitive's name and
# names the parameter and the limit that it broke.

proc olive::fail {cell message} {
    error "$cell: $message" {} [list OLIVE PARAMETER $cell]
}

# Keys named in optional may be left out and take their default, so that
# callers written before those keys existed keep their drawing.
proc olive::require_keys {cell defaults params {optional {}}} {
    if {[catch {dict size $params}]} {
        olive::fail $cell "parameters must be a dictionary of key and value pairs, got '$params'"
    }
    foreach key [dict keys $params] {
        if {![dict exists $defaults $key]} {
            olive::fail $cell "unknown parameter '$key' (known: [lsort [dict keys $defaults]])"
        }
    }
    foreach key [dict keys $defaults] {
        if {[dict exists $params $key]} {
            continue
        }
        if {$key ni $optional} {
            olive::fail $cell "missing parameter '$key'"
        }
        dict set params $key [dict get $defaults $key]
    }
    return $params
}

# Plain decimal numbers only, because Tcl also reads hex, octal, NaN and padded strings as numbers
proc olive::decimal {value} {
    return [regexp {^-?([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]
}

proc olive::number {cell params key {unit {}}} {
    set value [dict get $params $key]
    if {![olive::decimal $value]} {
        olive::fail $cell "$key must be a number[expr {$unit eq {} ? {} : " in $unit"}], got '$value'"
    }
    return $value
}

proc olive::count {cell name value minimum {maximum {}}} {
    if {![regexp {^-?(0|[1-9][0-9]*)$} $value]} {
        olive::fail $cell "$name must be a whole number, got '$value'"
    }
    set value [scan $value %d]
    if {$value < $minimum} {
        olive::fail $cell "$name = $value is below the minimum $minimum"
    }
    if {$maximum ne {} && $value > $maximum} {
        olive::fail $cell "$name = $value is above the maximum $maximum"
    }
    return $value
}

proc olive::integer {cell params key minimum {maximum {}}} {
    return [olive::count $cell $key [dict get $params $key] $minimum $maximum]
}

proc olive::choice {cell params key allowed} {
    set value [dict get $params $key]
    if {$value ni $allowed} {
        olive::fail $cell "$key must be one of [join $allowed {, }], got '$value'"
    }
    return $value
}

proc olive::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc olive::length {cell params key minimum maximum {what {}}} {
    set value [olive::number $cell $params $key um]
    set limit [expr {$what eq {} ? {} : " of $what"}]
    if {$value < $minimum - 1e-9} {
        olive::fail $cell "$key = $value um is below the minimum $minimum um$limit"
    }
    if {$value > $maximum + 1e-9} {
        olive::fail $cell "$key = $value um is above the maximum $maximum um$limit"
    }
    if {![olive::on_grid $value]} {
        olive::fail $cell "$key = $value um is off the kit's 0.005 um grid"
    }
    return $value
}

proc olive::device {type} {
    variable devices
    return [dict get $devices $type]
}

# Check dummy_l and return the dummies' gate length, which is l when it is empty
proc olive::dummy_length {cell params device} {
    set length [dict get $params dummy_l]
    if {$length eq {}} {
        return [dict get $params l]
    }
    olive::length $cell $params dummy_l [dict get $device lmin] [dict get $device lmax] [dict get $device model]
    if {$length > [dict get $params l] + 1e-9} {
        olive::fail $cell "dummy_l = $length um is above the maximum [dict get $params l] um, the length l of the devices"
    }
    return $length
}

# Metal2 buses over the fingers
#
# Each bus is 0.30 um wide and keeps the kit's 0.21 um Metal2 space (M2.b) to
# the next. A via1 pad must stay on its contact stripe, which the kit's
# generator draws 0.07 um inside the finger at both ends.
namespace eval olive {
    variable bus_width 0.30
    variable bus_space 0.21
    variable contact_inset 0.07
    variable via_pad 0.29
}

# Return the narrowest finger that holds count buses over it
proc olive::over_minimum {count} {
    variable bus_width
    variable bus_space
    variable contact_inset
    variable via_pad
    set width [expr {2 * $contact_inset + $via_pad + ($count - 1) * ($bus_width + $bus_space)}]
    return [regsub {\.?0+$} [olive::snap $width] {}]
}

# Refuse a finger width that cannot hold count buses
proc olive::over_fits {cell params key count} {
    set minimum [olive::over_minimum $count]
    set width [dict get $params $key]
    if {$width < $minimum - 1e-9} {
        olive::fail $cell "$key = $width um is below the minimum $minimum um for buses over,\
            which must hold $count Metal2 buses inside the finger"
    }
}

# Spread the bus centres evenly between the lowest and the highest via centre
proc olive::over_levels {low high count} {
    variable grid
    variable bus_width
    variable bus_space
    set pitch [expr {$bus_width + $bus_space}]
    if {$count > 1} {
        set spread [expr {floor(($high - $low) / ($count - 1) / $grid + 1e-6) * $grid}]
        set pitch [expr {max($pitch, $spread)}]
    }
    set spare [expr {$high - $low - ($count - 1) * $pitch}]
    if {$spare < -1e-9} {
        error "olive: [format %.3f [expr {$high - $low}]] um of contact stripe cannot hold $count buses over the fingers"
    }
    set start [expr {$low + floor($spare / 2 / $grid + 1e-6) * $grid}]
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [olive::snap [expr {$start + $index * $pitch}]]
    }
    return $levels
}

# Geometry

proc olive::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc olive::tag {value} {
    return [string map {. p - m} [format %.3f $value]]
}

# Magic drawing
#
# Coordinates are in um. The procedures below need Magic with the kit's
# technology loaded and are not called when a check runs alone.

proc olive::rect {layer x1 y1 x2 y2} {
    set box [lmap value [list $x1 $y1 $x2 $y2] {olive::snap $value}]
    lassign $box x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc olive::pin {name layer x1 y1 x2 y2} {
    set box [lmap value [list $x1 $y1 $x2 $y2] {olive::snap $value}]
    lassign $box x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select clear
    select area label
    port make
    select clear
}

proc olive::extent {layers} {
    select clear
    box values -10000um -10000um 10000um 10000um
    select area $layers
    set bbox [select bbox]
    select clear
    return $bbox
}

# Draw one via1 cut centred at x, y, with the metal pads on both sides.
#
# Magic cuts a 0.19 um square only from a via1 area of 0.20 um or more, because
# its output rule keeps a 5 nm border. A smaller area writes no cut at all, and
# the kit's DRC deck does not miss it.
proc olive::via1 {x y} {
    olive::rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    olive::rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    olive::rect m2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Draw a kit device once into a cell of its own, and measure it there
#
# The kit's generators always draw about the origin, so each variant gets a
# cell and is placed as an instance. The measure script runs in the caller's
# scope while the device cell is loaded, and returns a dictionary.
proc olive::generated_cell {name device params measure} {
    set parent [cellname list self]
    if {$name ni [cellname list allcells]} {
        load $name -silent
        box values 0 0 0 0
        sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $params]
        save $name
    } else {
        load $name
    }
    set geometry [uplevel 1 $measure]
    load $parent
    return [dict merge [dict create name $name] $geometry]
}

# One transistor finger, with vias and guard ring left off because the
# primitives route the fingers themselves
proc olive::finger_cell {type w l} {
    set contact [expr {$type eq "nmos" ? "hvndc" : "hvpdc"}]
    return [olive::generated_cell "olive_${type}_w[olive::tag $w]_l[olive::tag $l]" \
        [dict get [olive::device $type] model] \
        [list w $w l $l nf 1 m 1 guard 0 doports 0 topc 0 botc 1 \
             viasrc 0 viadrn 0 viagate 0 gate_ring 0 full_metal 1] {
        dict create diffusion [olive::extent "hvndiff,hvndc,hvpdiff,hvpdc"] \
            contacts [olive::extent $contact] \
            gate_pad [olive::extent pc] \
            poly [olive::extent poly] \
            metal [olive::extent m1]
    }]
}

# Place a device cell with its origin at x, y (orientation v turns it upside down)
proc olive::place {cell x y {orientation {}}} {
    box values [olive::snap $x]um [olive::snap $y]um [olive::snap $x]um [olive::snap $y]um
    getcell $cell {*}$orientation child 0 0
}

# Paint a bulk rail with tie diffusion and one contact row, for nmos (ptap) or pmos (ntap)
proc olive::tie_strip {type x1 y1 x2 y2} {
    set diffusion [expr {$type eq "nmos" ? "hvpsd" : "hvnsd"}]
    set contact [expr {$type eq "nmos" ? "hvpsc" : "hvnsc"}]
    olive::rect m1 $x1 $y1 $x2 $y2
    olive::rect $diffusion $x1 $y1 $x2 $y2
    olive::rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}
