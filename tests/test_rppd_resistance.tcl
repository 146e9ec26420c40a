# rppd string resistance, kit model against hand value

namespace eval test_rppd_resistance {
    namespace path ::harness
    variable folder [file join $::root build rppd_op]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    variable cells {rs_typ rs_min}

    # Kit figures at the typical corner: sheet resistance, end resistance per end and width gain.
    #
    # The model widens the body twice by 6 nm, once in the rppd subcircuit and once
    # through xw in its r3_cmc card, so the hand value takes w + 0.012 um.
    variable sheet 260.0
    variable end_resistance 35.0
    variable width_gain 0.012

    proc hand {name} {
        variable sheet
        variable end_resistance
        variable width_gain
        set params [olive::samples::params $name]
        set w [dict get $params w]
        set l [dict get $params l]
        set segment [expr {$sheet * $l / ($w + $width_gain) + 2 * $end_resistance / $w}]
        return [expr {[dict get $params segments] * $segment}]
    }

    # Run one operating point of the intended netlists at 27 C, one thread
    proc simulate {} {
        variable folder
        variable kit
        variable cells
        file delete -force $folder
        file mkdir $folder
        file copy [file join $kit libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
        set init [open [file join $folder .spiceinit] a]
        puts $init "set num_threads=1"
        puts $init "set rndseed=1"
        close $init

        set lines [list "rppd_string samples at 27 C" ".lib cornerRES.lib res_typ" ".temp 27"]
        set index 0
        foreach name $cells {
            incr index
            lappend lines ".include [file join $::root layout samples $name.spice]"
            lappend lines "X$index a$index 0 0 $name" "V$index a$index 0 0.1"
        }
        lappend lines ".control" "op"
        set index 0
        foreach name $cells {
            incr index
            lappend lines "let r_$name = -0.1 / i(V$index)" "print r_$name"
        }
        lappend lines ".endc" ".end"
        set deck [open [file join $folder deck.sp] w]
        puts $deck [join $lines \n]
        close $deck

        puts "rppd_resistance: ngspice in $folder"
        set here [pwd]
        cd $folder
        set status [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp >& run.log} message]
        cd $here
        set log [open [file join $folder run.log]]
        set output [read $log]
        close $log
        if {$status} {
            error "ngspice failed: $message"
        }
        if {[regexp -nocase -line {^.*error.*$} $output line]} {
            error "ngspice reported '$line'"
        }
        set values [dict create]
        foreach name $cells {
            if {![regexp -line "^r_$name = (\\S+)" $output -> value]} {
                error "ngspice printed no resistance for $name"
            }
            dict set values $name $value
        }
        return $values
    }

    # Model within 0.5 % of the hand value, which a wrong sheet or a doubled segment misses
    proc agrees {name} {
        variable values
        set model [dict get $values $name]
        set expected [hand $name]
        set deviation [expr {($model - $expected) / $expected}]
        puts [format "rppd_resistance: %s model %.1f ohm, hand %.1f ohm, %+.2f %%" \
            $name $model $expected [expr {$deviation * 100}]]
        if {abs($deviation) > 0.005} {
            error [format "%s: model %.1f ohm is %+.2f %% from the hand value %.1f ohm" \
                $name $model [expr {$deviation * 100}] $expected]
        }
    }

    variable values {}
    passes rppd_resistance/simulate {variable values; set values [simulate]}
    foreach name $cells {
        passes rppd_resistance/$name {agrees $name}
    }

    # The comparison itself refuses a string of twice or half the resistance
    foreach {factor label pattern} {2 doubled {\+100\.00 %} 0.5 halved {-50\.00 %}} {
        fails rppd_resistance/$label {
            variable values
            set saved $values
            dict set values rs_typ [expr {$factor * [dict get $values rs_typ]}]
            set status [catch {agrees rs_typ} message]
            set values $saved
            if {$status} {error $message}
        } "rs_typ: model .* is $pattern from the hand value"
    }
}
