# rppd size check

namespace eval olive::resistors {
    variable tolerance 0.01
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

proc olive::resistors::fail {message} {
    error "check-resistors: $message" {} [list OLIVE RESISTORS]
}

# Read a SPICE number with an optional scale suffix, in SI units
proc olive::resistors::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
              $text -> mantissa suffix]} {
        return {}
    }
    set scale [expr {$suffix eq {} ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$mantissa * $scale}]
}

# Cards of one subcircuit, with continuations joined and comments dropped
proc olive::resistors::cards {path cell} {
    if {![file readable $path]} {
        fail "$cell: cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file

    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$cards eq {}} {
                fail "$cell: $path starts with a continuation line '$line'"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }

    # Keep the cards between .subckt CELL and its .ends
    set inside 0
    set found 0
    set body {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
        } elseif {$keyword eq ".ends" && $inside} {
            set inside 0
        } elseif {$inside} {
            lappend body $card
        }
    }
    if {!$found} {
        fail "$cell: $path holds no subcircuit $cell"
    }
    if {$inside} {
        fail "$cell: $path has no .ends for $cell"
    }
    return $body
}

# The rppd devices of a subcircuit: name, the two ends, bulk, w, l and b in um
proc olive::resistors::devices {path cell} {
    set devices {}
    foreach card [cards $path $cell] {
        if {[string index $card 0] eq "."} {
            continue
        }
        regsub -all {\s*=\s*} $card {=} card
        set words [regexp -all -inline {\S+} $card]
        if {![regexp {^[A-Za-z][^=]*$} [lindex $words 0]]} {
            fail "$cell: unparsed device line '$card' in $path"
        }

        # Split the card into positional words and parameters
        set positional {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[string first = $word] >= 0 || [dict size $params] > 0} {
                fail "$cell: unparsed device line '$card' in $path"
            } else {
                lappend positional $word
            }
        }
        if {[llength $positional] < 2} {
            fail "$cell: unparsed device line '$card' in $path"
        }
        set is_instance [string match -nocase x* [lindex $words 0]]
        if {!$is_instance || [string tolower [lindex $positional end]] ne "rppd"} {
            continue
        }

        # One rppd instance
        if {[llength $positional] != 4} {
            fail "$cell: unparsed device line '$card' in $path: rppd needs two ends and a bulk node"
        }
        set device [dict create name [lindex $words 0] \
            ends [lrange $positional 0 1] bulk [lindex $positional 2]]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                fail "$cell: unparsed device line '$card' in $path: no $key"
            }
            set value [number [dict get $params $key]]
            if {$value eq {} || $value <= 0} {
                fail "$cell: unparsed device line '$card' in $path: $key = '[dict get $params $key]'"
            }
            dict set device $key [expr {$value * 1e6}]
        }

        # The kit's model takes b = 0 when the card has none
        set bends [expr {[dict exists $params b] ? [dict get $params b] : 0}]
        if {![string is integer -strict $bends] || $bends < 0} {
            fail "$cell: unparsed device line '$card' in $path: b = '$bends'"
        }
        dict set device b $bends
        set multiplier [expr {[dict exists $params m] ? [number [dict get $params m]] : 1}]
        if {$multiplier eq {} || $multiplier != 1} {
            fail "$cell: unparsed device line '$card' in $path: m = [dict get $params m], repeat the instance instead"
        }
        lappend devices $device
    }
    return $devices
}

proc olive::resistors::shorted {device} {
    return [expr {[lindex [dict get $device ends] 0] eq [lindex [dict get $device ends] 1]}]
}

proc olive::resistors::order {a b} {
    foreach key {l w b} {
        set difference [expr {[dict get $a $key] - [dict get $b $key]}]
        if {$difference != 0} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
    }
    return 0
}

# Compare the rppd segments of two netlists of one cell.
#
# Magic extracts every segment as its own instance and does not merge series
# segments, so the segments are compared one by one. A segment whose two ends
# are on one net is a shorted dummy and is dropped on both sides, as LVS drops
# it. Both lists are sorted by l, w and b and then compared in pairs, so the
# order of the cards does not matter.
proc olive::resistors::compare {cell intended_path extracted_path} {
    variable tolerance
    set sides {}
    set dropped 0
    foreach side {intended extracted} path [list $intended_path $extracted_path] {
        set kept {}
        foreach device [devices $path $cell] {
            if {[shorted $device]} {
                if {$side eq "extracted"} {
                    incr dropped
                }
                continue
            }
            lappend kept $device
        }
        dict set sides $side [lsort -command olive::resistors::order $kept]
    }

    set intended [dict get $sides intended]
    set extracted [dict get $sides extracted]
    if {[llength $intended] == 0} {
        fail "$cell: $intended_path holds no rppd segment to compare"
    }
    if {[llength $intended] != [llength $extracted]} {
        fail "$cell: [llength $intended] rppd segments intended, [llength $extracted] extracted"
    }

    # Pair the sorted segments and keep the largest deviation
    set worst 0.0
    set worst_text "+0.00 %"
    foreach want $intended got $extracted {
        if {[dict get $want b] != [dict get $got b]} {
            fail "$cell: [dict get $got name] has b = [dict get $got b], intended [dict get $want name] has b = [dict get $want b]"
        }
        foreach key {w l} {
            set expected [dict get $want $key]
            set actual [dict get $got $key]
            set deviation [expr {($actual - $expected) / $expected}]

            # Drop the rounding left by the unit conversion
            if {abs($deviation) < 1e-9} {
                set deviation 0.0
            }
            if {abs($deviation) > $tolerance + 1e-9} {
                fail [format "%s: %s has %s = %.6g um, intended %s has %.6g um, %+.2f %% off (limit 1 %%)" \
                    $cell [dict get $got name] $key $actual [dict get $want name] $expected [expr {$deviation * 100}]]
            }
            if {abs($deviation) > abs($worst)} {
                set worst $deviation
                set worst_text [format "%+.2f %% in %s of %s" [expr {$deviation * 100}] $key [dict get $got name]]
            }
        }
    }
    return [dict create segments [llength $intended] dropped $dropped worst $worst worst_text $worst_text]
}

# Sample cells whose intended netlist holds an rppd
proc olive::resistors::cells {} {
    set names {}
    foreach name [olive::samples::names] {
        if {[regexp -line {^X\S*\s.*\srppd(\s|$)} [olive::samples::netlist $name]]} {
            lappend names $name
        }
    }
    return $names
}

proc olive::resistors::main {root arguments} {
    set extracted_folder [file join $root build extracted]
    set intended_folder [file join $root layout samples]
    set names {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --extracted {set arguments [lassign $arguments extracted_folder]}
            --intended {set arguments [lassign $arguments intended_folder]}
            --cells {
                uplevel #0 [list source [file join $root layout samples.tcl]]
                olive::samples::load_all $root
                puts [join [cells]]
                return 0
            }
            default {lappend names $word}
        }
    }
    if {$names eq {}} {
        puts stderr "check-resistors: no cell named"
        return 2
    }

    set failures 0
    foreach name $names {
        set intended [file join $intended_folder $name.spice]
        set extracted [file join $extracted_folder $name.spice]
        if {[catch {compare $name $intended $extracted} result]} {
            puts "check-resistors: FAIL [string map {{check-resistors: } {}} $result]"
            incr failures
            continue
        }
        set count [dict get $result segments]
        puts [format "check-resistors: %s: w, l and b within 1 %% on %d rppd %s (largest deviation %s, %d shorted dummies dropped)" \
            $name $count [expr {$count == 1 ? "segment" : "segments"}] [dict get $result worst_text] [dict get $result dropped]]
    }
    return [expr {$failures > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    exit [olive::resistors::main $root $argv]
}
