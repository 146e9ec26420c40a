# EXTBlock step

namespace eval test_extblock {
    namespace path ::harness
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    variable folder [file join $::root build extblock_cases]

    # Run the cases in KLayout's Python, then record each line it prints
    puts "extblock: cases in $folder"
    set status [catch {exec $python [file join $::root tests extblock_cases.py] $folder 2>@1} output]
    set seen 0
    foreach line [split $output \n] {
        if {[regexp {^(ok|FAIL) (\S+)$} $line -> verdict name]} {
            equals extblock/$name {set verdict} ok
            incr seen
        }
    }
    equals extblock/ran {list $status $seen} {0 5}
}
