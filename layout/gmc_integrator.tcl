# gmc_integrator layout generator

namespace eval olive::gmc_integrator {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Routing grid and clearances, in um
    variable wire 0.30
    variable pitch 0.60
    variable clearance 0.30
    variable row_gap 0.60
    variable ring_clearance 0.50
    variable region_gap 1.00
    variable dummy_length 1.0

    # Magic grows ThickGateOx this far beyond every hv diffusion when it writes
    # GDS, so the guard rings' oxide reaches past the layout that Magic reports
    variable thick_oxide 0.27

    # Edge of the block that each port's track runs out to
    variable port_sides {inp left inn left outp right outn right vc right vdd left vss left}
}

# Size table
#
# Reads sizing/gmc_integrator.sizes, the table the schematic is drawn from, into
# a dictionary of instance to {model w l ng group}, w being the finger width.
proc olive::gmc_integrator::read_sizes {path} {
    if {![file readable $path]} {
        error "no size table at $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file

    set table [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set where "$path line $number"
        if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> \
                  instance model width length fingers group]} {
            error "$where: unreadable line '$line', expected instance model finger_w_um l_um ng group"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $instance]} {
            error "$where: unreadable instance name '$instance'"
        }
        if {$model ni {sg13_hv_nmos sg13_hv_pmos rppd cap_cmim}} {
            error "$where: model '$model' is not a kit device"
        }
        foreach {key value} [list finger_w_um $width l_um $length] {
            if {![regexp {^[0-9]+(\.[0-9]+)?$} $value] || [scan $value %f] == 0} {
                error "$where: $key must be a positive number in um, got '$value'"
            }
        }
        if {![regexp {^[1-9][0-9]*$} $fingers]} {
            error "$where: ng must be a whole number from 1, got '$fingers'"
        }
        if {$model in {rppd cap_cmim} && $fingers != 1} {
            error "$where: ng of $model must be 1, got $fingers"
        }
        if {[dict exists $table $instance]} {
            error "$where: instance $instance is listed twice"
        }
        dict set table $instance [dict create model $model w $width l $length ng $fingers group $group]
    }
    if {![dict size $table]} {
        error "no device in the size table $path"
    }
    return $table
}

# The block's own table, with every instance that the generator draws
proc olive::gmc_integrator::sizes {{path {}}} {
    variable root
    if {$path eq {}} {
        set path [file join $root sizing gmc_integrator.sizes]
    }
    set table [read_sizes $path]
    foreach needed {M1A1 M1A2 M2A1 M2A2 M3A1 M3A2 M4A M5A MSA MSB MB0 MSR MSP M4RA M3R1 MP5A MP5B MPD
                    MIA MIB MD MP1A MP2A MC1A R1 CA1} {
        if {![dict exists $table $needed]} {
            error "gmc_integrator: $path has no row for $needed"
        }
    }
    return $table
}

proc olive::gmc_integrator::size {table instance key} {
    return [dict get $table $instance $key]
}

# Primitive instances, with the block net on each port
#
# Each entry is name {primitive params nets}. Series stacks (M1, M2, M3
# and M3R) are two pair rows, upper and lower, joined by their middle nets.
proc olive::gmc_integrator::instances {table} {
    set result [dict create]
    foreach {name group top bottom} {
        m1_upper M1 {DA outn DB outp SA m1a SB m1b} M1A1
        m1_lower M1 {DA m1a DB m1b SA a SB b} M1A2
        m2_upper M2 {DA a DB b SA m2a SB m2b} M2A1
        m3_upper M3 {DA outp DB outn SA m3a SB m3b} M3A1
        m3_lower M3 {DA m3a DB m3b SA xa SB xb} M3A2
    } {
        set gates [expr {$group eq "M3" ? {GA vc GB vc} : {GA inp GB inn}}]
        dict set result $name [list matched_pair \
            [pair_params $table $bottom nmos split] [dict merge $top $gates {B vss}]]
    }
    dict set result m2_lower [list matched_pair [pair_params $table M2A2 nmos shared] \
        {DA m2a DB m2b GA inp GB inn S vss B vss}]
    dict set result m4 [list matched_pair [pair_params $table M4A nmos split] \
        {DA vdd DB vdd GA ya GB yb SA xa SB xb B vss}]
    dict set result m4r [list matched_pair [pair_params $table M4RA nmos shared] \
        {DA vdd DB vdd GA ya GB yb S xr B vss}]
    dict set result m3r [list matched_pair [pair_params $table M3R1 nmos split] \
        {DA nr GA vc SA m3r DB m3r GB vc SB xr B vss}]
    dict set result bias [list matched_pair [pair_params $table MSR nmos shared] \
        {DA xr DB pb GA nref GB nref S vss B vss}]
    dict set result m5 [list matched_pair \
        [dict merge [pair_params $table M5A pmos split] {form wells}] \
        {DA vss DB vss GA a GB b SA ya SB yb}]

    # Sinks and follower bias, each mirror split into two rows so that the block
    # stays narrow; each row keeps its own centroid and its own diode finger
    foreach {name type output other input nets} {
        sinks nmos MSA MSB MB0 {IN nref OUT1 xa OUT2 xb S vss B vss}
        follower pmos MP5A MP5B MPD {IN pb OUT1 ya OUT2 yb S vdd B vdd}
    } {
        set diode [halves $table $input 1]
        set first [halves $table $output 0]
        set second [halves $table $other 0]
        foreach row {1 2} index {0 1} {
            dict set result ${name}_$row [list mirror \
                [dict merge [mirror_params $table $type $output $input {}] \
                    [list input_fingers [lindex $diode $index] \
                          output_fingers [list [lindex $first $index] [lindex $second $index]]]] \
                $nets]
        }
    }

    # PMOS loads
    dict set result injection [list mirror \
        [mirror_params $table pmos MIA MD [list [size $table MIA ng] [size $table MIB ng]]] \
        {IN nr OUT1 outp OUT2 outn S vdd B vdd}]
    dict set result nrl [list matched_pair \
        [dict merge [pair_params $table MP1A pmos shared] [list form quad w2 [size $table MP2A w]]] \
        {DA outp DB outn S s B vdd}]
    dict set result cmfb [list matched_pair [pair_params $table MC1A pmos shared] \
        {DA s DB s GA outp GB outn S vdd B vdd}]

    # Compact every transistor row
    dict for {name entry} $result {
        lassign $entry primitive params nets
        dict set result $name [list $primitive [compact $primitive $params] $nets]
    }

    # Reference resistor and capacitors
    set segments [llength [lsearch -all -index 1 [dict values $table] rppd]]
    dict set result reference [list rppd_string \
        [list w [size $table R1 w] l [size $table R1 l] segments $segments dummies 1] \
        {A vdd B nref SUB vss}]
    dict set result capacitors [list cmim_array \
        [dict merge [olive::cmim_array::defaults] [list w [size $table CA1 w] l [size $table CA1 l]]] \
        {A outp B outn BOT vss}]
    return $result
}

# Fingers of one device shared out over two mirror rows. An output's share is
# even in both rows, because a mirror row allows only its input an odd count.
proc olive::gmc_integrator::halves {table instance odd} {
    set count [size $table $instance ng]
    if {$count % 2} {
        error "gmc_integrator: $instance has $count fingers, which two mirror rows cannot share"
    }
    set half [expr {$count / 2}]
    if {$odd || $half % 2 == 0} {
        return [list $half $half]
    }
    return [list [expr {$half - 1}] [expr {$half + 1}]]
}

proc olive::gmc_integrator::pair_params {table instance type source} {
    return [list type $type w [size $table $instance w] w2 {} l [size $table $instance l] \
        fingers [size $table $instance ng] dummies 1 source $source tie 1 form pair]
}

proc olive::gmc_integrator::mirror_params {table type output input counts} {
    return [list type $type w [size $table $output w] l [size $table $output l] \
        input_fingers [size $table $input ng] output_fingers $counts cascode 0 cascode_l 1.0 \
        dummies 1 tie 1 ring none]
}

# Compact rows: buses over the fingers wherever the finger width holds them,
# and dummies 1 um long (or l, if shorter)
proc olive::gmc_integrator::compact {primitive params} {
    variable dummy_length
    set params [dict merge $params [list dummy_l [expr {min($dummy_length, [dict get $params l])}]]]
    if {![catch {olive::${primitive}::check [dict merge $params {buses over}]}]} {
        return [dict merge $params {buses over}]
    }
    return [dict merge $params {buses beside}]
}

# Floorplan, shelves from the bottom up, each listed from left to right
#
# A shelf item is one instance, or a column of instances stacked from the
# bottom up. The wide rows take a shelf each, and the 30 um tall reference
# string stands beside two columns of the short rows.
proc olive::gmc_integrator::floorplan {} {
    return {
        nmos {
            {sinks_1}
            {sinks_2}
            {m4}
            {m3_lower}
            {m3_upper}
            {m5}
            {reference {bias m1_lower m2_upper} {m3r m4r}}
            {m1_upper m2_lower}
        }
        pmos {
            {injection}
            {nrl}
            {{follower_1} cmfb}
            {follower_2}
        }
    }
}

# Drawing helpers

proc olive::gmc_integrator::grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc olive::gmc_integrator::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [lmap value [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {
        olive::snap $value
    }]
}

proc olive::gmc_integrator::union {boxes} {
    set result {}
    foreach box $boxes {
        if {$result eq {}} {
            set result $box
            continue
        }
        lassign $result a1 b1 a2 b2
        lassign $box x1 y1 x2 y2
        set result [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
    }
    return $result
}

# Draw one via of a kind centred at x, y, with square pads on both metals
proc olive::gmc_integrator::via {kind x y {pad 0.29}} {
    set lower [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $kind]
    set upper [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $kind]
    set half [expr {$pad / 2.0}]
    olive::rect $kind [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    olive::rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    olive::rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Subcells
#
# Each primitive is drawn into a cell of its own, so that its port labels stay
# local and the top cell carries only the block's ports.
proc olive::gmc_integrator::draw_cell {cell primitive params} {
    set top [cellname list self]
    load $cell -silent
    set boxes [olive::${primitive}::draw $params]
    save $cell
    load $top
    return $boxes
}

# Placement of the shelves of one region, from x0, y0 upwards
#
# Returns a dictionary of instance to its offset and the region's outline.
proc olive::gmc_integrator::place_region {shelves outlines x0 y0} {
    variable row_gap
    set offsets [dict create]
    set y $y0
    set all {}
    foreach shelf $shelves {
        set x $x0
        set height 0
        foreach column $shelf {
            set width 0
            set y_item $y
            foreach name $column {
                lassign [dict get $outlines $name] x1 y1 x2 y2
                dict set offsets $name [list [expr {$x - $x1}] [expr {$y_item - $y1}]]
                lappend all [list $x $y_item [expr {$x + $x2 - $x1}] [expr {$y_item + $y2 - $y1}]]
                set width [expr {max($width, $x2 - $x1)}]
                set y_item [expr {$y_item + $y2 - $y1 + $row_gap}]
            }
            set height [expr {max($height, $y_item - $row_gap - $y)}]
            set x [expr {$x + $width + $row_gap}]
        }
        set y [expr {$y + $height + $row_gap}]
    }
    return [dict create offsets $offsets outline [union $all]]
}

# Routing
#
# Every net gets one horizontal Metal4 track. Each pin on Metal1 or Metal2
# (a bus or rail of a primitive) rises to it on a vertical Metal3 drop, and
# each pin on Metal5 or TopMetal1 (the capacitor's bottom sheet and plate
# spines) takes a via stack straight up from the track where it passes under.
# Drops and tracks are placed one net at a time on a 0.6 um grid, and a place
# is taken only where it keeps clear of every other net on its layer.

proc olive::gmc_integrator::clear_of {occupied layer net box} {
    variable clearance
    if {![dict exists $occupied $layer]} {
        return 1
    }
    lassign $box x1 y1 x2 y2
    set limit [expr {$clearance - 1e-6}]
    foreach item [dict get $occupied $layer] {
        lassign $item other a1 b1 a2 b2
        if {$other eq $net} {
            continue
        }
        if {$x1 < $a2 + $limit && $a1 < $x2 + $limit &&
            $y1 < $b2 + $limit && $b1 < $y2 + $limit} {
            return 0
        }
    }
    return 1
}

proc olive::gmc_integrator::grid_points {low high {step 0.60}} {
    set points {}
    set value [expr {ceil($low / $step) * $step}]
    while {$value <= $high + 1e-9} {
        lappend points [olive::snap $value]
        set value [expr {$value + $step}]
    }
    return $points
}

# Candidates sorted by distance from a preferred value
proc olive::gmc_integrator::nearest {points preferred} {
    return [lsort -real -command [list apply {{preferred a b} {
        expr {abs($a - $preferred) < abs($b - $preferred) ? -1 : (abs($a - $preferred) > abs($b - $preferred) ? 1 : 0)}
    }} $preferred] $points]
}

# TopVia1 pad of a via stack at x, y
proc olive::gmc_integrator::stack_pad {x y} {
    return [list [expr {$x - 0.50}] [expr {$y - 0.50}] [expr {$x + 0.50}] [expr {$y + 0.50}]]
}

# Where a track at y takes a via stack up to a sheet (m5) or spine (m6), or {}
# where it passes outside the pin or the stack's pad would meet another net
proc olive::gmc_integrator::stack_at {occupied net layer box y} {
    lassign $box x1 y1 x2 y2
    if {$y < $y1 + 0.70 || $y > $y2 - 0.70} {
        return {}
    }
    set x [olive::snap [expr {$layer eq "m6" ? ($x1 + $x2) / 2.0 : $x1 + 0.30}]]
    if {$layer eq "m6" && ![clear_of $occupied m5 $net [stack_pad $x $y]]} {
        return {}
    }
    return $x
}

# Metal3 drop from a pin at y_pin to a track at y_track
proc olive::gmc_integrator::drop_box {x y_pin y_track} {
    variable wire
    set half [expr {$wire / 2.0}]
    set low [expr {min($y_pin, $y_track) - $half}]
    set high [expr {max($y_pin, $y_track) + $half}]
    if {$high - $low < 0.60} {
        set high [expr {$low + 0.60}]
    }
    return [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
}

# Try one track height for a net; return its drops, or {} where a pin finds no place
proc olive::gmc_integrator::try_track {occupied net pins y centre} {
    variable wire
    set half [expr {$wire / 2.0}]
    set plan {}
    foreach pin $pins {
        lassign $pin layer box
        lassign $box x1 y1 x2 y2
        if {$layer in {m5 m6}} {
            set x [stack_at $occupied $net $layer $box $y]
            if {$x eq {}} {
                return {}
            }
            lappend plan [list stack $layer $x $y]
            continue
        }
        set y_pin [olive::snap [expr {($y1 + $y2) / 2.0}]]
        set found 0
        set candidates [grid_points [expr {$x1 + 0.45}] [expr {$x2 - 0.45}]]
        if {$candidates eq {}} {
            set candidates [list [olive::snap [expr {($x1 + $x2) / 2.0}]]]
        }
        foreach x [nearest $candidates $centre] {
            set drop [drop_box $x $y_pin $y]
            if {![clear_of $occupied m3 $net $drop]} {
                continue
            }
            if {$layer eq "m1" && ![clear_of $occupied m2 $net [list [expr {$x - 0.25}] [expr {$y_pin - 0.15}] [expr {$x + 0.25}] [expr {$y_pin + 0.15}]]]} {
                continue
            }
            lappend plan [list drop $layer $x $y_pin]
            set found 1
            break
        }
        if {!$found} {
            variable last_failure "$layer pin at [format {%.2f %.2f %.2f %.2f} {*}$box]"
            return {}
        }
    }

    # Track from the leftmost to the rightmost drop
    set xs [lmap step $plan {lindex $step 2}]
    set track [list [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$y - $half}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$y + $half}]]
    if {[lindex $track 2] - [lindex $track 0] < 0.60} {
        lset track 2 [expr {[lindex $track 0] + 0.60}]
    }
    if {![clear_of $occupied m4 $net $track]} {
        return {}
    }
    return [list $track $plan]
}

proc olive::gmc_integrator::occupy {occupied_name layer net box} {
    upvar 1 $occupied_name occupied
    dict lappend occupied $layer [concat [list $net] $box]
}

# Paint one net's track, drops and via stacks, and mark them taken
proc olive::gmc_integrator::paint_net {occupied_name net track plan y} {
    upvar 1 $occupied_name occupied
    olive::rect m4 {*}$track
    occupy occupied m4 $net $track
    foreach step $plan {
        lassign $step kind layer x y_pin
        if {$kind eq "stack"} {
            via via4 $x $y
            if {$layer eq "m6"} {
                set pad [stack_pad $x $y]
                olive::rect via5 {*}$pad
                occupy occupied m5 $net $pad
            }
            continue
        }
        set drop [drop_box $x $y_pin $y]
        olive::rect m3 {*}$drop
        occupy occupied m3 $net $drop
        via via3 $x $y
        if {$layer eq "m1"} {
            via via1 $x $y_pin
            set pad [list [expr {$x - 0.25}] [expr {$y_pin - 0.15}] [expr {$x + 0.25}] [expr {$y_pin + 0.15}]]
            olive::rect m2 {*}$pad
            occupy occupied m2 $net $pad
        }
        via via2 $x $y_pin
    }
}

# Route the two outputs as a pair
#
# The two tracks lie one pitch apart and span the same length, and the drops
# of each instance's two output pins stand side by side, so that outp and outn
# see the same wiring. The capacitor's plate spines sit at opposite ends of the
# tracks.
proc olive::gmc_integrator::route_pair {occupied_name first second pins} {
    upvar 1 $occupied_name occupied
    variable pitch
    variable wire
    set half [expr {$wire / 2.0}]

    # Pair each pin of the first net with its partner on the same instance
    set partners {DA DB DB DA GA GB GB GA SA SB SB SA OUT1 OUT2 OUT2 OUT1 A B B A}
    set pairs {}
    set ys {}
    foreach pin [dict get $pins $first] {
        lassign $pin layer box name port
        set mate {}
        foreach other [dict get $pins $second] {
            if {[lindex $other 2] eq $name && [lindex $other 3] eq [dict get $partners $port]} {
                set mate $other
            }
        }
        if {$mate eq {}} {
            error "gmc_integrator: $name.$port of $first has no partner on $second"
        }
        lappend pairs [list $pin $mate]
        lappend ys [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
    }
    if {[llength $pairs] != [llength [dict get $pins $second]]} {
        error "gmc_integrator: $first and $second have different pin counts"
    }
    set ys [lsort -real $ys]
    set middle [lindex $ys [expr {[llength $ys] / 2}]]

    foreach y [nearest [grid_points [expr {[lindex $ys 0] - 30.0}] [expr {[lindex $ys end] + 30.0}]] $middle] {
        set y_second [olive::snap [expr {$y + $pitch}]]
        set plans [dict create $first {} $second {}]
        set xs {}
        set failed 0
        foreach pair $pairs {
            lassign $pair one two
            lassign $one layer box_one
            lassign $two - box_two
            if {$layer eq "m6"} {
                set placed 1
                foreach net [list $first $second] box [list $box_one $box_two] track [list $y $y_second] {
                    set x [stack_at $occupied $net m6 $box $track]
                    if {$x eq {}} {
                        set placed 0
                        break
                    }
                    dict lappend plans $net [list stack m6 $x $track]
                    lappend xs $x
                }
                if {!$placed} {
                    variable last_failure "capacitor spines at track $y"
                    set failed 1
                    break
                }
                continue
            }

            # Side by side drops inside both buses
            lassign $box_one a1 b1 a2 b2
            lassign $box_two c1 d1 c2 d2
            set y_one [olive::snap [expr {($b1 + $b2) / 2.0}]]
            set y_two [olive::snap [expr {($d1 + $d2) / 2.0}]]
            set low [expr {max($a1, $c1 - $pitch) + 0.45}]
            set high [expr {min($a2, $c2 - $pitch) - 0.45}]
            set found 0
            foreach x [nearest [grid_points $low $high] [expr {($low + $high) / 2.0}]] {
                set x_two [olive::snap [expr {$x + $pitch}]]
                if {[clear_of $occupied m3 $first [drop_box $x $y_one $y]] &&
                    [clear_of $occupied m3 $second [drop_box $x_two $y_two $y_second]]} {
                    dict lappend plans $first [list drop $layer $x $y_one]
                    dict lappend plans $second [list drop $layer $x_two $y_two]
                    lappend xs $x $x_two
                    set found 1
                    break
                }
            }
            if {!$found} {
                variable last_failure "[lindex $one 2].[lindex $one 3] at track $y"
                set failed 1
                break
            }
        }
        if {$failed} {
            continue
        }

        # Both tracks over the whole span
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
        set tracks [dict create $first [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]] \
                               $second [list $x1 [expr {$y_second - $half}] $x2 [expr {$y_second + $half}]]]
        if {![clear_of $occupied m4 $first [dict get $tracks $first]] ||
            ![clear_of $occupied m4 $second [dict get $tracks $second]]} {
            continue
        }
        paint_net occupied $first [dict get $tracks $first] [dict get $plans $first] $y
        paint_net occupied $second [dict get $tracks $second] [dict get $plans $second] $y_second
        return $tracks
    }
    variable last_failure
    error "gmc_integrator: no track height gives the pair $first and $second a place for every pin (last refused: $last_failure)"
}

# Route one net and paint it; returns its track box
proc olive::gmc_integrator::route_net {occupied_name net pins} {
    upvar 1 $occupied_name occupied
    set ys {}
    set xs {}
    foreach pin $pins {
        lassign [lindex $pin 1] x1 y1 x2 y2
        lappend ys [expr {($y1 + $y2) / 2.0}]
        lappend xs [expr {($x1 + $x2) / 2.0}]
    }
    set ys [lsort -real $ys]
    set middle [lindex $ys [expr {[llength $ys] / 2}]]
    set centre [olive::snap [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
    set low [expr {[lindex $ys 0] - 30.0}]
    set high [expr {[lindex $ys end] + 30.0}]

    foreach y [nearest [grid_points $low $high] $middle] {
        set result [try_track $occupied $net $pins $y $centre]
        if {$result eq {}} {
            continue
        }
        lassign $result track plan
        paint_net occupied $net $track $plan $y
        return $track
    }
    variable last_failure
    error "gmc_integrator: no track height gives net $net a place for every pin (last refused: $last_failure)"
}

# Outline of the GDS, from the guard rings: the ntap ring's NWell and the
# thick oxide round both rings
proc olive::gmc_integrator::outline {rings} {
    variable thick_oxide
    set boxes {}
    foreach ring $rings {
        lappend boxes [grow [dict get $ring outer] $thick_oxide]
        if {[dict exists $ring well]} {
            lappend boxes [dict get $ring well]
        }
    }
    return [lmap value [union $boxes] {olive::snap $value}]
}

# Stub that runs a net's track out to the left or right edge of the outline,
# or {} where the track reaches it already
proc olive::gmc_integrator::edge_stub {occupied net track side outline} {
    lassign $track x1 y1 x2 y2
    lassign $outline left - right -
    switch -- $side {
        left {set stub [list $left $y1 $x1 $y2]}
        right {set stub [list $x2 $y1 $right $y2]}
        default {error "gmc_integrator: $net has the side '$side', expected left or right"}
    }
    if {[lindex $stub 2] <= [lindex $stub 0]} {
        return {}
    }
    if {![clear_of $occupied m4 $net $stub]} {
        error "gmc_integrator: the track of $net cannot reach the $side edge at y = [format %.2f [expr {($y1 + $y2) / 2.0}]]"
    }
    return $stub
}

# Pins of one placed instance, as {net layer box}
proc olive::gmc_integrator::pins_of {name primitive nets boxes dx dy} {
    set pins {}
    dict for {port net} $nets {
        switch -- $primitive {
            rppd_string {set layer m1}
            cmim_array {set layer [expr {$port eq "BOT" ? "m5" : "m6"}]}
            default {set layer [expr {$port eq "B" ? "m1" : "m2"}]}
        }
        set key [expr {$port eq "BOT" ? "sheet" : $port}]
        lappend pins [list $net $layer [shift [dict get $boxes $key] $dx $dy] $name $port]
    }
    return $pins
}

# Paint the whole block into the current cell and return each net's track
proc olive::gmc_integrator::draw {{sizes_path {}}} {
    variable ring_clearance
    variable region_gap
    set top [cellname list self]
    set table [sizes $sizes_path]
    set instances [instances $table]

    # Primitive cells
    set boxes [dict create]
    set outlines [dict create]
    dict for {name entry} $instances {
        lassign $entry primitive params
        puts "gmc_integrator: drawing $name ($primitive)"
        dict set boxes $name [draw_cell gmc_$name $primitive $params]
        dict set outlines $name [dict get $boxes $name bbox]

        # Keep wells of other nets 0.62 um from the region's ties (NW.f1)
        if {[dict exists $params form] && [dict get $params form] eq "wells"} {
            dict set outlines $name [grow [dict get $outlines $name] [expr {0.62 + 0.01 - $ring_clearance}]]
        }
    }

    # Regions, NMOS at the bottom and PMOS above, centred on each other
    set plan [floorplan]
    set nmos [place_region [dict get $plan nmos] $outlines 0 0]
    lassign [dict get $nmos outline] nx1 ny1 nx2 ny2
    set probe [place_region [dict get $plan pmos] $outlines 0 0]
    lassign [dict get $probe outline] px1 py1 px2 py2
    set ring 0.50
    set well 0.62
    set x0 [olive::snap [expr {($nx1 + $nx2) / 2.0 - ($px2 - $px1) / 2.0}]]
    set y0 [olive::snap [expr {$ny2 + 2 * ($ring_clearance + $ring) + $region_gap + $well}]]
    set pmos [place_region [dict get $plan pmos] $outlines $x0 $y0]
    set offsets [dict merge [dict get $nmos offsets] [dict get $pmos offsets]]

    # Capacitor array over the NMOS region, its top at the region's top
    lassign [dict get $outlines capacitors] cx1 cy1 cx2 cy2
    dict set offsets capacitors [list \
        [olive::snap [expr {($nx1 + $nx2) / 2.0 - ($cx1 + $cx2) / 2.0}]] \
        [olive::snap [expr {$ny2 - $cy2}]]]

    # Place the cells
    dict for {name offset} $offsets {
        lassign $offset dx dy
        olive::place gmc_$name $dx $dy
    }

    # Guard rings, ptap round the NMOS region and ntap round the PMOS region
    set pins {}
    set rings {}
    foreach {region type net} [list $nmos ptap vss $pmos ntap vdd] {
        set inner [lmap value [grow [dict get $region outline] $ring_clearance] {olive::snap $value}]
        set cell gmc_ring_$type
        load $cell -silent
        set drawn [olive::guard_ring::draw [dict merge [olive::guard_ring::defaults] \
            [list type $type inner $inner net $net width $ring]]]
        save $cell
        load $top
        olive::place $cell 0 0
        lappend pins [list $net m1 [dict get $drawn ring] ring_$type ring]
        set outer [dict create outer [grow $inner $ring]]
        if {$type eq "ntap"} {
            dict set outer well [dict get $drawn bbox]
        }
        lappend rings $outer
    }

    # Stretch both plate spines over the array's height, so that the output tracks
    # can meet them at any height and see the same TopMetal1
    set array [dict get $boxes capacitors]
    lassign [dict get $array bbox] - low - high
    foreach spine {A B} {
        lassign [dict get $array $spine] x1 - x2 -
        dict set array $spine [list $x1 $low $x2 $high]
        lassign [dict get $offsets capacitors] dx dy
        olive::rect m6 {*}[shift [dict get $array $spine] $dx $dy]
    }
    dict set boxes capacitors $array

    # Pins of every instance
    dict for {name entry} $instances {
        lassign $entry primitive params nets
        lassign [dict get $offsets $name] dx dy
        lappend pins {*}[pins_of $name $primitive $nets [dict get $boxes $name] $dx $dy]
    }
    set by_net [dict create]
    foreach pin $pins {
        lassign $pin net layer box name port
        dict lappend by_net $net [list $layer $box $name $port]
    }

    # Route the outputs first, then the supplies and the rest by falling pin count
    set occupied [dict create]
    lassign [dict get $offsets capacitors] dx dy
    occupy occupied m5 vss [shift [dict get $boxes capacitors sheet] $dx $dy]
    set tracks [route_pair occupied outp outn $by_net]
    set order [list vss vdd]
    foreach net [lsort -command [list apply {{table a b} {
        expr {[llength [dict get $table $b]] - [llength [dict get $table $a]]}
    }} $by_net] [dict keys $by_net]] {
        if {$net ni $order && $net ni {outp outn}} {
            lappend order $net
        }
    }
    foreach net $order {
        set net_pins [dict get $by_net $net]
        if {[llength $net_pins] < 2} {
            error "gmc_integrator: net $net has only one pin"
        }
        dict set tracks $net [route_net occupied $net $net_pins]
    }

    # Ports on their Metal4 tracks, each run out to the block's edge
    variable port_sides
    set edges [outline $rings]
    dict for {net side} $port_sides {
        set stub [edge_stub $occupied $net [dict get $tracks $net] $side $edges]
        if {$stub ne {}} {
            olive::rect m4 {*}$stub
            occupy occupied m4 $net $stub
            dict set tracks $net [union [list [dict get $tracks $net] $stub]]
        }
        olive::pin $net m4 {*}[dict get $tracks $net]
    }
    puts "gmc_integrator: [expr {[llength $order] + 2}] nets routed"
    return $tracks
}
