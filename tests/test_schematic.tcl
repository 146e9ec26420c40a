# gmc_integrator schematic sizes

namespace eval test_schematic {
    namespace path ::harness
    variable root $::root
    variable netlist [file join $root build schematic gmc_integrator.spice]
    variable sizes [file join $root sizing gmc_integrator.sizes]
    variable cases [file join $root tests cases schematic]
    variable ports {inp inn outp outn vc vdd vss}

    # Kit devices, their node count and the parameters they may carry
    variable kit {
        sg13_hv_nmos {nodes 4 required {w l ng} allowed {w l ng m}}
        sg13_hv_pmos {nodes 4 required {w l ng} allowed {w l ng m}}
        rppd {nodes 3 required {w l b} allowed {w l b m}}
        cap_cmim {nodes 2 required {w l} allowed {w l m}}
    }

    # Read a length in um from SPICE text, such as 10.000u or 9.08e-6
    proc microns {text} {
        if {![regexp -nocase {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(u|n)?$} $text -> mantissa suffix]} {
            error "unreadable length '$text'"
        }
        set scale [dict get {{} 1e6 u 1.0 n 1e-3} [string tolower $suffix]]
        return [expr {[scan $mantissa %f] * $scale}]
    }

    # Read the size table through the generator's reader, with total w
    proc read_sizes {path} {
        set table [olive::gmc_integrator::read_sizes $path]
        dict for {instance entry} $table {
            dict set table $instance w [expr {[dict get $entry w] * [dict get $entry ng]}]
            dict set table $instance l [scan [dict get $entry l] %f]
        }
        return $table
    }

    # Read one X line of a kit device
    proc read_device {card} {
        variable kit
        set words [regexp -all -inline {\S+} $card]
        set positional {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                if {[dict size $parameters]} {
                    error "unreadable line '$card': '$word' follows the parameters"
                }
                lappend positional $word
            } elseif {![regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
                error "unreadable line '$card': '$word'"
            } elseif {[dict exists $parameters $key]} {
                error "unreadable line '$card': $key is given twice"
            } else {
                dict set parameters $key $value
            }
        }

        set model [lindex $positional end]
        if {![dict exists $kit $model]} {
            error "element [lindex $words 0] calls '$model', which is not a kit device"
        }
        set rules [dict get $kit $model]
        set nodes [lrange $positional 0 end-1]
        if {[llength $nodes] != [dict get $rules nodes]} {
            error "unreadable line '$card': $model takes [dict get $rules nodes] nodes, got [llength $nodes]"
        }
        foreach key [dict keys $parameters] {
            if {$key ni [dict get $rules allowed]} {
                error "unreadable line '$card': unknown parameter $key of $model"
            }
        }
        foreach key [dict get $rules required] {
            if {![dict exists $parameters $key]} {
                error "unreadable line '$card': no $key"
            }
        }

        set device [dict create model $model nodes $nodes m 1]
        foreach key {w l} {
            set text [dict get $parameters $key]
            if {[catch {microns $text} value]} {
                error "unreadable line '$card': $key = '$text' is not a length"
            }
            dict set device $key $value
        }
        foreach key {ng b m} {
            if {![dict exists $parameters $key]} {
                continue
            }
            set value [dict get $parameters $key]
            if {![regexp {^[0-9]+$} $value]} {
                error "unreadable line '$card': $key must be a whole number, got '$value'"
            }
            dict set device $key [scan $value %d]
        }
        return $device
    }

    # Read a netlist file
    proc read_netlist {path} {
        if {![file readable $path]} {
            error "no netlist at $path, run make build/schematic/gmc_integrator.spice"
        }
        set file [open $path]
        set text [read $file]
        close $file
        return [parse_netlist $text $path]
    }

    # Read the netlist's one subcircuit, with continuations joined and comments dropped
    proc parse_netlist {text label} {
        # Join continuations, keeping the title line out
        set cards {}
        foreach line [lrange [split $text \n] 1 end] {
            set line [string trim $line]
            if {$line eq {} || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {![llength $cards]} {
                    error "unreadable line '$line': a continuation with nothing before it"
                }
                lset cards end "[lindex $cards end] [string range $line 1 end]"
            } else {
                lappend cards $line
            }
        }

        set state before
        set devices {}
        foreach card $cards {
            set words [regexp -all -inline {\S+} $card]
            set first [string tolower [lindex $words 0]]
            switch -- $state {
                before {
                    if {$first ne ".subckt" || [llength $words] < 2} {
                        error "unexpected line '$card' before the .subckt line"
                    }
                    set name [lindex $words 1]
                    set pins [lrange $words 2 end]
                    set state inside
                }
                inside {
                    if {$first eq ".ends"} {
                        set state after
                    } elseif {[string index $first 0] eq "."} {
                        error "unexpected control line '$card' in the subcircuit"
                    } elseif {[string index $first 0] ne "x"} {
                        error "element [lindex $words 0] is not an X line of a kit device"
                    } else {
                        set instance [string range [lindex $words 0] 1 end]
                        if {[dict exists $devices $instance]} {
                            error "instance [lindex $words 0] appears twice"
                        }
                        dict set devices $instance [read_device $card]
                    }
                }
                after {
                    if {$first ne ".end"} {
                        error "unexpected line '$card' after .ends"
                    }
                    set state end
                }
                end {
                    error "unexpected line '$card' after .end"
                }
            }
        }
        if {$state eq "before"} {
            error "no .subckt line in $label"
        }
        if {$state eq "inside"} {
            error "no .ends line in $label"
        }
        return [dict create name $name ports $pins devices $devices]
    }

    # List every difference between the netlist's devices and the table
    proc differences {devices table} {
        set found {}
        dict for {instance row} $table {
            if {![dict exists $devices $instance]} {
                lappend found "$instance is in the table but not in the netlist"
                continue
            }
            set device [dict get $devices $instance]
            set model [dict get $row model]
            if {[dict get $device model] ne $model} {
                lappend found "$instance is [dict get $device model] in the netlist, $model in the table"
                continue
            }
            if {abs([dict get $device w] - [dict get $row w]) > 0.001} {
                lappend found [format "%s has w = %g um in the netlist, %g um in the table" \
                    $instance [dict get $device w] [dict get $row w]]
            }
            if {abs([dict get $device l] - [dict get $row l]) > 1e-6} {
                lappend found [format "%s has l = %g um in the netlist, %g um in the table" \
                    $instance [dict get $device l] [dict get $row l]]
            }
            if {[dict exists $device ng] && [dict get $device ng] != [dict get $row ng]} {
                lappend found "$instance has ng = [dict get $device ng] in the netlist, [dict get $row ng] in the table"
            }
            if {$model eq "rppd" && [dict get $device b] != 0} {
                lappend found "$instance has b = [dict get $device b], the table's rppd have b = 0"
            }
        }
        foreach instance [dict keys $devices] {
            if {![dict exists $table $instance]} {
                lappend found "X$instance is in the netlist but not in the table"
            }
        }
        return $found
    }

    # List the devices with a multiplier other than 1
    proc multiplied {devices} {
        set found {}
        dict for {instance device} $devices {
            if {[dict get $device m] != 1} {
                lappend found "X$instance has m = [dict get $device m], repeat the instance instead"
            }
        }
        return $found
    }

    # List the nets that xschem named itself, where a label is missing
    proc unnamed {devices} {
        set found {}
        dict for {instance device} $devices {
            foreach node [dict get $device nodes] {
                if {[regexp {^net[0-9]+$} $node]} {
                    lappend found "X$instance is on $node, a net with no label in the schematic"
                }
            }
        }
        return $found
    }

    # Run every check on one netlist and table
    proc check {netlist_path sizes_path} {
        variable ports
        set netlist [read_netlist $netlist_path]
        set table [read_sizes $sizes_path]
        set found {}
        if {[dict get $netlist name] ne "gmc_integrator" || [dict get $netlist ports] ne $ports} {
            lappend found "the subcircuit is '[dict get $netlist name] [dict get $netlist ports]', expected 'gmc_integrator $ports'"
        }
        lappend found {*}[differences [dict get $netlist devices] $table]
        lappend found {*}[multiplied [dict get $netlist devices]]
        lappend found {*}[unnamed [dict get $netlist devices]]
        if {[llength $found]} {
            error [join $found \n]
        }
    }

    # Find a case file
    proc case {name} {
        variable cases
        return [file join $cases $name]
    }

    # Add one line before the .ends of the clean case
    proc with_line {line} {
        set file [open [case clean.spice]]
        set text [read $file]
        close $file
        return [string map [list "\n.ends" "\n$line\n.ends"] $text]
    }

    # Built netlist against the size table
    puts "schematic: [file tail $netlist] against [file tail $sizes]"
    equals schematic/netlist_current {
        if {![file exists $netlist]} {
            error "no netlist at $netlist, run make build/schematic/gmc_integrator.spice"
        }
        set stale {}
        foreach source {xschem/gmc_integrator.sch xschem/gmc_integrator.sym xschem/xschemrc} {
            set path [file join $root $source]
            if {![file exists $path] || [file mtime $path] > [file mtime $netlist]} {
                lappend stale $source
            }
        }
        set stale
    } {}
    equals schematic/subckt {
        set read [read_netlist $netlist]
        list [dict get $read name] {*}[dict get $read ports]
    } [list gmc_integrator {*}$ports]
    equals schematic/sizes {
        differences [dict get [read_netlist $netlist] devices] [read_sizes $sizes]
    } {}
    equals schematic/multipliers {multiplied [dict get [read_netlist $netlist] devices]} {}
    equals schematic/named_nets {unnamed [dict get [read_netlist $netlist] devices]} {}
    equals schematic/kit_devices {
        lsort -unique [lmap device [dict values [dict get [read_netlist $netlist] devices]] {dict get $device model}]
    } {cap_cmim rppd sg13_hv_nmos sg13_hv_pmos}
    passes schematic/whole {check $netlist $sizes}

    # Small cases that pass
    passes schematic/case_clean {check [case clean.spice] [case clean.sizes]}
    passes schematic/case_continued {check [case continued.spice] [case clean.sizes]}
    equals schematic/case_units {
        set devices [dict get [read_netlist [case clean.spice]] devices]
        list [dict get $devices CA1 w] [dict get $devices R1 l] [dict get $devices M1A1 w]
    } {9.08 26.9 10.0}

    # Size tables that cannot be read
    fails schematic/table_missing {read_sizes [case nosuch.sizes]} {no size table at .*nosuch.sizes}
    fails schematic/table_garbled {read_sizes [case garbled.sizes]} {garbled.sizes line 4: finger_w_um must be a positive number in um, got '5.0u'}
    fails schematic/table_short_line {read_sizes [case short_line.sizes]} {short_line.sizes line 5: unreadable line 'MP1A   sg13_hv_pmos    2.000  10.00   2'}
    fails schematic/table_fingers {read_sizes [case fingers.sizes]} {ng must be a whole number from 1, got '2.5'}
    fails schematic/table_twice {read_sizes [case twice.sizes]} {instance M1A1 is listed twice}
    fails schematic/table_nokit {read_sizes [case nokit.sizes]} {model 'nokit_nmos' is not a kit device}
    fails schematic/table_empty {read_sizes [case empty.sizes]} {no device in the size table}

    # Netlists that differ from the table
    fails schematic/case_changed {check [case changed.spice] [case clean.sizes]} {^M2A1 has w = 1.8 um in the netlist, 1.75 um in the table$}
    fails schematic/case_length {check [case length.spice] [case clean.sizes]} {^MP1A has l = 8 um in the netlist, 10 um in the table$}
    fails schematic/case_fingers {check [case fingers.spice] [case clean.sizes]} {^M1A1 has ng = 4 in the netlist, 2 in the table$}
    fails schematic/case_model {check [case model.spice] [case clean.sizes]} {^MP1A is sg13_hv_nmos in the netlist, sg13_hv_pmos in the table$}
    fails schematic/case_absent {check [case absent.spice] [case clean.sizes]} {^CA1 is in the table but not in the netlist$}
    fails schematic/case_extra {check [case extra.spice] [case clean.sizes]} {^XM1A3 is in the netlist but not in the table$}
    fails schematic/case_bar {check [case bar.spice] [case clean.sizes]} {^R1 has b = 1, the table's rppd have b = 0$}
    fails schematic/case_multiplied {check [case multiplied.spice] [case clean.sizes]} {^XM2A1 has m = 2, repeat the instance instead$}
    fails schematic/case_unnamed {check [case unnamed.spice] [case clean.sizes]} {^XM2A1 is on net1, a net with no label in the schematic$}
    fails schematic/case_port_order {check [case port_order.spice] [case clean.sizes]} {the subcircuit is 'gmc_integrator inn inp outp outn vc vdd vss'}

    # Netlists that cannot be read or hold more than kit devices
    fails schematic/netlist_missing {read_netlist [case nosuch.spice]} {no netlist at .*nosuch.spice}
    foreach element {V I R C E G B L} {
        fails schematic/netlist_ideal_[string tolower $element] {
            parse_netlist [with_line "${element}9 outp vss 1"] ideal
        } "element ${element}9 is not an X line of a kit device"
    }
    fails schematic/netlist_nokit {
        parse_netlist [with_line "XM9 outp inp vss vss nokit_nmos w=1u l=1u ng=1"] nokit
    } {element XM9 calls 'nokit_nmos', which is not a kit device}
    fails schematic/netlist_subcircuit {
        parse_netlist [with_line "X9 outp inp vss mirror"] subcircuit
    } {element X9 calls 'mirror', which is not a kit device}
    fails schematic/netlist_twice {
        parse_netlist [with_line "XM1A1 outn inp m1a vss sg13_hv_nmos w=10.000u l=10.00u ng=2 m=1"] twice
    } {instance XM1A1 appears twice}
    fails schematic/netlist_model_card {
        parse_netlist [with_line ".model nmos1 nmos level=1"] model_card
    } {unexpected control line '.model nmos1 nmos level=1'}
    fails schematic/netlist_garbled {read_netlist [case garbled.spice]} {unreadable line 'XM2A1 a inp m2a vss sg13_hv_nmos w=1.750u l=ten ng=2 m=1': l = 'ten' is not a length}
    fails schematic/netlist_stray_word {read_netlist [case stray_word.spice]} {unreadable line .*'extra' follows the parameters}
    fails schematic/netlist_nodes {read_netlist [case nodes.spice]} {sg13_hv_nmos takes 4 nodes, got 3}
    fails schematic/netlist_no_width {read_netlist [case no_width.spice]} {unreadable line 'XMP1A .*': no w}
    fails schematic/netlist_control {read_netlist [case control.spice]} {unexpected control line '.include models.lib'}
    fails schematic/netlist_after_ends {read_netlist [case after_ends.spice]} {unexpected line 'XCA2 outp vss cap_cmim .*' after .ends}
    fails schematic/netlist_no_ends {read_netlist [case no_ends.spice]} {no .ends line}
    fails schematic/netlist_no_subckt {read_netlist [case no_subckt.spice]} {unexpected line 'XM1A1 .*' before the .subckt line}
}
