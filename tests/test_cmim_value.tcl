# cmim_array sample values, ngspice against a hand calculation

namespace eval test_cmim_value {
    namespace path ::harness

    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    variable kit [file join $::env(PDK_ROOT) $::env(PDK)]

    # Hand value from the kit's 1.5 fF/um2 and 0.04 fF/um (cmim_caspec and cmim_cpspec)
    proc hand_ff {params capacitor} {
        set w [dict get $params w]
        set l [dict get $params l]
        set units [regexp -all $capacitor [join [dict get $params pattern] {}]]
        return [expr {$units * (1.5 * $w * $l + 0.04 * 2 * ($w + $l))}]
    }

    # AC deck of the intended netlist, each top plate driven by 1 V at 1 MHz
    proc deck {cell params} {
        variable kit
        set ports [olive::cmim_array::ports $params]
        set lines [list "* $cell capacitance at 1 MHz" \
            ".lib \"[file join $kit libs.tech ngspice models cornerCAP.lib]\" cap_typ" \
            [olive::cmim_array::netlist $cell $params] \
            "X1 [string map {bot 0} [string tolower $ports]] $cell"]
        foreach capacitor [olive::cmim_array::capacitors $params] {
            set node [string tolower $capacitor]
            lappend lines "V$node $node 0 dc 0 ac 1"
        }
        lappend lines .control "set num_threads=1" "ac lin 1 1meg 1meg"
        foreach capacitor [olive::cmim_array::capacitors $params] {
            set node [string tolower $capacitor]
            lappend lines "let cap_$node = abs(imag(i(v$node))) / (2 * pi * 1e6) * 1e15" "print cap_$node"
        }
        lappend lines .endc .end
        return [join $lines \n]
    }

    # Run one deck in its own folder under build/
    proc simulate {cell params {ngspice ngspice}} {
        variable kit
        set folder [file join $::root build cmim_value $cell]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $kit libs.tech ngspice .spiceinit] $folder
        set file [open [file join $folder $cell.sp] w]
        puts $file [deck $cell $params]
        close $file
        set here [pwd]
        cd $folder
        set failed [catch {exec $ngspice -b $cell.sp 2>@1} output]
        cd $here
        if {$failed} {
            error "could not run $ngspice on $cell: $output"
        }
        return [refuse_errors $output]
    }

    # A model or library that failed to load leaves the run untrusted
    proc refuse_errors {output} {
        if {[regexp -line {^Error.*$} $output line]} {
            error "ngspice reported '$line'"
        }
        return $output
    }

    proc figure_of {output name} {
        if {![regexp -line "^$name\\s*=\\s*(\[-+0-9.eE\]+)\\s*\$" $output -> value]
            || ![string is double -strict $value]} {
            error "ngspice printed no figure $name"
        }
        return $value
    }

    proc compare {cell params capacitor output} {
        set simulated [figure_of $output cap_[string tolower $capacitor]]
        set hand [hand_ff $params $capacitor]
        puts "      $cell $capacitor: ngspice [format %.2f $simulated] fF, hand value [format %.2f $hand] fF"
        if {abs($simulated / $hand - 1) > 0.01} {
            error "ngspice gives $simulated fF and the hand calculation $hand fF"
        }
    }

    # Reader and runner refuse what they cannot use
    fails cmim_value/no_figure {figure_of "Circuit: cell\nNo. of Data Rows : 1" cap_a} {printed no figure cap_a}
    fails cmim_value/error_line {refuse_errors "Error: Library nokit.osdi couldn't be loaded!\ncap_a = 1.0"} {ngspice reported 'Error: Library nokit.osdi}
    fails cmim_value/garbled_figure {figure_of "cap_a = nan" cap_a} {printed no figure cap_a}
    fails cmim_value/no_ngspice {
        simulate cmim_pair [olive::samples::params cmim_pair] [file join $::root build nosuch ngspice]
    } {could not run}

    # Every cmim_array sample, each capacitor within 1 %
    foreach cell [olive::samples::names] {
        if {[dict get [olive::samples::entry $cell] primitive] ne "cmim_array"} {
            continue
        }
        set params [olive::samples::params $cell]
        set failed [catch {simulate $cell $params} output]
        foreach capacitor [olive::cmim_array::capacitors $params] {
            passes cmim_value/$cell/$capacitor {
                if {$failed} {
                    error $output
                }
                compare $cell $params $capacitor $output
            }
        }
    }
}
