# rppd size check

source [file join $::root layout check_resistors.tcl]

namespace eval test_check_resistors {
    namespace path ::harness
    variable cases [file join $::root tests cases resistors]

    proc against {name {intended intended}} {
        variable cases
        return [olive::resistors::compare rs_case [file join $cases $intended.spice] \
            [file join $cases $name.spice]]
    }

    proc summary {name} {
        set result [against $name]
        return [list [dict get $result segments] [dict get $result dropped] [dict get $result worst_text]]
    }

    # SPICE numbers
    proc near {text expected} {
        set value [olive::resistors::number $text]
        return [expr {abs($value - $expected) <= 1e-12 * abs($expected)}]
    }
    equals check_resistors/number_micro {near 0.5u 5e-7} 1
    equals check_resistors/number_nano {near 500N 5e-7} 1
    equals check_resistors/number_exponent {near 0.5e-6 5e-7} 1
    equals check_resistors/number_mega {near 1meg 1e6} 1
    equals check_resistors/number_plain {near 10 10} 1
    equals check_resistors/number_unit_word {olive::resistors::number 10um} {}
    equals check_resistors/number_garbled {olive::resistors::number ten} {}

    # Equal sizes pass, whatever the order, the units and the shorted dummies
    equals check_resistors/exact {summary exact} {3 1 {+0.00 %}}
    equals check_resistors/units {summary units} {3 0 {+0.00 %}}
    passes check_resistors/sample_rs_typ {
        olive::resistors::compare rs_typ [file join $cases .. .. .. layout samples rs_typ.spice] \
            [file join $cases .. .. .. layout samples rs_typ.spice]
    }

    # Length and width at and just past 1 %, in both directions
    equals check_resistors/l_at_plus_limit {summary l_at_plus_limit} {3 0 {+1.00 % in l of X2}}
    equals check_resistors/l_at_minus_limit {summary l_at_minus_limit} {3 0 {-1.00 % in l of X2}}
    fails check_resistors/l_past_plus {against l_past_plus} {X2 has l = 10.102 um, intended XR\d has 10 um, \+1.02 % off \(limit 1 %\)}
    fails check_resistors/l_past_minus {against l_past_minus} {X2 has l = 9.898 um, intended XR\d has 10 um, -1.02 % off}
    fails check_resistors/w_past_plus {against w_past_plus} {X1 has w = 1.011 um, intended XR2 has 1 um, \+1.10 % off}
    fails check_resistors/w_past_minus {against w_past_minus} {X1 has w = 0.989 um, intended XR2 has 1 um, -1.10 % off}
    fails check_resistors/b_differs {against b_differs} {X1 has b = 1, intended XR2 has b = 0}

    # The largest deviation is reported wherever it lies
    equals check_resistors/worst_in_ten {summary worst_in_ten} {3 0 {-0.80 % in l of X2}}
    equals check_resistors/worst_in_five {summary worst_in_five} {3 0 {-0.80 % in l of X1}}

    # Counts
    fails check_resistors/fewer {against fewer} {3 rppd segments intended, 2 extracted}
    fails check_resistors/merged {against merged} {3 rppd segments intended, 1 extracted}
    fails check_resistors/more {against more} {3 rppd segments intended, 4 extracted}
    fails check_resistors/none_intended {against exact no_rppd} {holds no rppd segment to compare}

    # Files and lines that cannot be read
    fails check_resistors/missing_extracted {against nosuch} {rs_case: cannot read .*nosuch.spice}
    fails check_resistors/missing_intended {against exact nosuch} {rs_case: cannot read .*nosuch.spice}
    fails check_resistors/wrong_cell {against wrong_cell} {holds no subcircuit rs_case}
    fails check_resistors/no_ends {against no_ends} {has no .ends for rs_case}
    fails check_resistors/garbled_value {against garbled_value} {unparsed device line 'X2 net_1 A SUB rppd l=ten w=0.5u'.*l = 'ten'}
    fails check_resistors/no_bulk {against no_bulk} {unparsed device line 'X2 net_1 A rppd .*two ends and a bulk node}
    fails check_resistors/no_length {against no_length} {unparsed device line 'X2 net_1 A SUB rppd w=0.5u'.*: no l}
    fails check_resistors/stray_word {against stray_word} {unparsed device line 'X2 net_1 A SUB rppd l=10u w=0.5u extra'}
    fails check_resistors/multiplied {against multiplied} {m = 2, repeat the instance instead}

    # The command line fails on a missing extraction
    equals check_resistors/command_missing {
        set status [catch {exec [info nameofexecutable] [file join $::root layout check_resistors.tcl] \
            --extracted $cases --intended $cases rs_case_missing} output]
        list $status [regexp {FAIL rs_case_missing: cannot read} $output]
    } {1 1}
}
