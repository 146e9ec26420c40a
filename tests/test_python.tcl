# Python tests, run by pytest in the project's environment

namespace eval test_python {
    namespace path ::harness
    variable python [file join $::root build venv bin python]
    variable folder [file join $::root tests python]

    # Run pytest once, then record each test that it reports
    puts "python: pytest on $folder"
    if {![file executable $python]} {
        record python/venv 0 "no $python, run make venv first"
        return
    }
    set status [catch {
        exec $python -m pytest -q -rA -p no:cacheprovider $folder 2>@1
    } output]
    set seen 0
    set bad 0
    foreach line [split $output \n] {
        if {[regexp {^(PASSED|FAILED|ERROR|SKIPPED|XFAIL|XPASS) (.+?)(?: - .*)?$} $line -> verdict node]} {
            # Keep a parameter id whole, its spaces as underscores, so that two ids never share a name
            set node [string map {{ } _} $node]
            if {![regexp {^(\S+?)\.py(?:::(\S+))?$} $node -> file test]} {
                record python/unread 0 "pytest line '$line' names no test"
                continue
            }
            set name python/[file tail $file][expr {$test eq {} ? {} : "/$test"}]
            record $name [expr {$verdict eq "PASSED"}] "pytest says $verdict"
            incr seen
            incr bad [expr {$verdict ne "PASSED"}]
        }
    }
    if {$seen == 0} {
        record python/collected 0 "pytest reported no test:\n$output"
    }

    # pytest's own verdict must agree with the lines read
    if {$status && !$bad} {
        record python/exit 0 "pytest failed with no failing test line:\n$output"
    }
}
