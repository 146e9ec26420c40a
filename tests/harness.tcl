# Own test harness

namespace eval harness {
    variable passed 0
    variable failed 0
    variable missed 0
    variable misses {}
    variable seen {}
}

# Read the listed misses: test name, then its reason
proc harness::load_misses {path} {
    variable misses
    if {![file exists $path]} {
        return
    }
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            close $file
            error "misses: unreadable line '$line' in $path"
        }
        dict set misses $name $reason
    }
    close $file
}

proc harness::record {name ok detail} {
    variable passed
    variable failed
    variable missed
    variable misses
    variable seen
    if {$name in $seen} {
        error "harness: test name '$name' is used twice"
    }
    lappend seen $name
    set listed [dict exists $misses $name]
    if {$ok && !$listed} {
        incr passed
        puts "ok    $name"
    } elseif {$ok && $listed} {
        incr failed
        puts "FAIL  $name: listed as a miss but now passes, so take it off the list"
    } elseif {$listed} {
        incr missed
        puts "miss  $name: $detail (listed: [dict get $misses $name])"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# The script must run without error
proc harness::passes {name script} {
    set ok [expr {![catch {uplevel 1 $script} message]}]
    harness::record $name $ok "raised '$message'"
}

# The script must raise an error whose message matches the pattern
proc harness::fails {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        harness::record $name 0 "no error was raised"
    } elseif {![regexp -- $pattern $message]} {
        harness::record $name 0 "message '$message' does not match '$pattern'"
    } else {
        harness::record $name 1 {}
    }
}

# The script's result must equal the expected value
proc harness::equals {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        harness::record $name 0 "raised '$result'"
    } else {
        harness::record $name [expr {$result eq $expected}] "got '$result', expected '$expected'"
    }
}

proc harness::unlisted {} {
    variable misses
    variable seen
    return [lmap name [dict keys $misses] {expr {$name in $seen ? [continue] : $name}}]
}
