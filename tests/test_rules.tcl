# Own layout rules

namespace eval test_rules {
    namespace path ::harness
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    variable folder [file join $::root build rules_cases]

    # Run the cases in KLayout's Python, then record each line it prints
    puts "rules: cases in $folder"
    set status [catch {
        exec env PDK=ihp-sg13g2 $python [file join $::root tests cases rules_cases.py] $folder 2>@1
    } output]
    set seen 0
    set announced -1
    foreach line [split $output \n] {
        if {[regexp {^ok (\S+)$} $line -> name]} {
            record rules/$name 1 {}
            incr seen
        } elseif {[regexp {^FAIL (\S+): (.*)$} $line -> name detail]} {
            record rules/$name 0 $detail
            incr seen
        } elseif {[regexp {^cases ([0-9]+)$} $line -> announced]} {
        } elseif {![regexp {^rules: } $line]} {
            record rules/unread 0 "unread line '$line' in:\n$output"
        }
    }
    equals rules/cases_ran {list $status $seen} [list 0 $announced]

    # Skip table: exactly the samples drawn without a ring of any kind (moscap_array always draws one)
    proc ringed {name} {
        set entry [olive::samples::entry $name]
        set params [olive::samples::params $name]
        if {[dict exists $entry ring] || [dict get $entry primitive] eq "moscap_array"} {
            return 1
        }
        if {[dict exists $params ring] && [dict get $params ring] ne "none"} {
            return 1
        }
        return [expr {[dict exists $params form] && [dict get $params form] eq "wells"}]
    }
    set skipped {}
    set file [open [file join $::root rules guard_ring_skip.txt]]
    foreach line [split [read $file] \n] {
        if {[regexp {^\s*([A-Za-z0-9_]+)\s+\S} $line -> cell] && ![string match #* $line]} {
            lappend skipped $cell
        }
    }
    close $file
    set unringed [lmap name [olive::samples::names] {expr {[ringed $name] ? [continue] : $name}}]
    equals rules/skip_table_is_the_unringed_samples {lsort $skipped} [lsort $unringed]

    # Figures of the guide equal this build's table, made after every GDS
    set built [file join $::root build rules figures.rst]
    set committed [file join $::root doc rules_figures.rst]
    proc contents {path} {
        set file [open $path]
        set text [read $file]
        close $file
        return $text
    }
    if {![file exists $built]} {
        record rules/guide_figures 0 "no $built, run make rules first"
    } else {
        set stale [lmap gds [glob -nocomplain [file join $::root build gds *.gds]] {
            expr {[file mtime $gds] > [file mtime $built] ? [file tail $gds] : [continue]}
        }]
        equals rules/guide_figures_fresh {set stale} {}
        equals rules/guide_figures {expr {[contents $built] eq [contents $committed]}} 1
    }
}
