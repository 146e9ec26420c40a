# Own test runner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root layout samples.tcl]
olive::samples::load_all $root
source [file join $root layout gmc_integrator.tcl]
harness::load_misses [file join $root tests misses.txt]

# Run every test file, or those named on the command line
set files [expr {$argc ? $argv : [lsort [glob [file join $root tests test_*.tcl]]]}]
foreach path $files {
    puts "== [file tail $path]"
    if {[catch {source $path} message]} {
        harness::record [file rootname [file tail $path]]/load 0 "the file stopped: $message"
    }
}

# A listed miss whose test no longer exists is an error in the list
foreach name [harness::unlisted] {
    harness::record misses/$name 0 "tests/misses.txt lists '$name', which no test runs"
}

puts "$harness::passed passed, $harness::failed failed[expr {$harness::missed ? ", $harness::missed listed misses" : ""}]"
exit [expr {$harness::failed > 0}]
