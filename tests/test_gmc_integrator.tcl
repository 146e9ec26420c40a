# gmc_integrator generator

namespace eval test_gmc_integrator {
    namespace path ::harness
    variable root $::root

    proc case {name} {
        variable root
        return [file join $root tests cases schematic $name]
    }

    # Size table
    equals gmc_integrator/sizes_committed {
        set table [olive::gmc_integrator::sizes]
        list [dict get $table M1A1 w] [dict get $table MSA ng] [dict get $table MP2A w] [dict get $table R1 l]
    } {5.940 8 2.040 27.57}
    fails gmc_integrator/sizes_partial {olive::gmc_integrator::sizes [case clean.sizes]} {clean.sizes has no row for M1A2}
    fails gmc_integrator/sizes_missing {olive::gmc_integrator::sizes [case nosuch.sizes]} {no size table at}
    fails gmc_integrator/sizes_garbled {olive::gmc_integrator::sizes [case garbled.sizes]} {finger_w_um must be a positive number in um, got '5.0u'}

    # Floorplan against the instance list
    equals gmc_integrator/floorplan_places_each_once {
        set instances [olive::gmc_integrator::instances [olive::gmc_integrator::sizes]]
        set placed {}
        foreach shelves [dict values [olive::gmc_integrator::floorplan]] {
            foreach shelf $shelves {
                foreach column $shelf {
                    lappend placed {*}$column
                }
            }
        }
        list [llength $placed] [llength [lsort -unique $placed]] \
            [lsort [lmap name [dict keys $instances] {expr {$name in $placed || $name eq "capacitors" ? [continue] : $name}}]]
    } {19 19 {}}

    # Every instance reaches the block's nets only, with the ports of its primitive
    equals gmc_integrator/instance_ports {
        set bad {}
        dict for {name entry} [olive::gmc_integrator::instances [olive::gmc_integrator::sizes]] {
            lassign $entry primitive params nets
            set ports [expr {$primitive eq "rppd_string" ? [olive::rppd_string::ports] : [olive::${primitive}::ports $params]}]
            foreach port [dict keys $nets] {
                if {$port ni $ports} {
                    lappend bad $name.$port
                }
            }
            foreach port $ports {
                if {![dict exists $nets $port]} {
                    lappend bad $name.$port
                }
            }
        }
        set bad
    } {}

    # Clearance between shapes of two nets, at and just inside 0.30 um, in both orders
    equals gmc_integrator/clear_at_limit {
        set occupied [dict create m3 [list {a 0 0 1 1}]]
        list [olive::gmc_integrator::clear_of $occupied m3 b {1.30 0 2 1}] \
             [olive::gmc_integrator::clear_of $occupied m3 b {1.295 0 2 1}] \
             [olive::gmc_integrator::clear_of $occupied m3 b {-1 0 -0.30 1}] \
             [olive::gmc_integrator::clear_of $occupied m3 b {-1 0 -0.295 1}]
    } {1 0 1 0}
    equals gmc_integrator/clear_same_net {
        olive::gmc_integrator::clear_of [dict create m3 [list {a 0 0 1 1}]] m3 a {0.5 0.5 2 2}
    } 1
    equals gmc_integrator/clear_other_layer {
        olive::gmc_integrator::clear_of [dict create m3 [list {a 0 0 1 1}]] m4 b {0.5 0.5 2 2}
    } 1

    # Candidate order, nearest first, for unequal distances in both orders
    equals gmc_integrator/nearest_rising {olive::gmc_integrator::nearest {0.6 3.0 4.2} 4.0} {4.2 3.0 0.6}
    equals gmc_integrator/nearest_falling {olive::gmc_integrator::nearest {4.2 3.0 0.6} 1.0} {0.6 3.0 4.2}
    equals gmc_integrator/grid_points {olive::gmc_integrator::grid_points 0.1 1.3} {0.600 1.200}
    equals gmc_integrator/grid_points_empty {olive::gmc_integrator::grid_points 0.65 1.15} {}

    # Drops keep the Metal3 minimum area when the track passes through the pin
    equals gmc_integrator/drop_short {olive::gmc_integrator::drop_box 1.0 2.0 2.0} {0.85 1.85 1.15 2.45}
    equals gmc_integrator/drop_long {olive::gmc_integrator::drop_box 1.0 5.0 2.0} {0.85 1.85 1.15 5.15}

    # Outline of the GDS from the rings, the NWell or the thick oxide being the wider, in both orders
    equals gmc_integrator/outline_well_wider {
        olive::gmc_integrator::outline [list [dict create outer {0 0 100 50}] \
            [dict create outer {-1 60 101 90} well {-1.62 59.38 101.62 90.62}]]
    } {-1.620 -0.270 101.620 90.620}
    equals gmc_integrator/outline_well_wider_reversed {
        olive::gmc_integrator::outline [list [dict create outer {-1 60 101 90} well {-1.62 59.38 101.62 90.62}] \
            [dict create outer {0 0 100 50}]]
    } {-1.620 -0.270 101.620 90.620}
    equals gmc_integrator/outline_oxide_wider {
        olive::gmc_integrator::outline [list [dict create outer {-5 0 105 50}] \
            [dict create outer {-1 60 101 90} well {-1.62 59.38 101.62 90.62}]]
    } {-5.270 -0.270 105.270 90.620}

    # Port stubs out to the edge, clear of other nets by 0.30 um and just inside it
    equals gmc_integrator/edge_stub_left {
        olive::gmc_integrator::edge_stub {} inp {10 4.85 20 5.15} left {-2.24 -1.27 106.02 132.81}
    } {-2.24 4.85 10 5.15}
    equals gmc_integrator/edge_stub_right {
        olive::gmc_integrator::edge_stub {} vc {10 4.85 20 5.15} right {-2.24 -1.27 106.02 132.81}
    } {20 4.85 106.02 5.15}
    equals gmc_integrator/edge_stub_at_edge {
        olive::gmc_integrator::edge_stub {} vc {10 4.85 106.02 5.15} right {-2.24 -1.27 106.02 132.81}
    } {}
    equals gmc_integrator/edge_stub_clear {
        olive::gmc_integrator::edge_stub [dict create m4 [list {a 0 5.45 5 5.75} {inp 0 4.85 5 5.15}]] \
            inp {10 4.85 20 5.15} left {-2.24 -1.27 106.02 132.81}
    } {-2.24 4.85 10 5.15}
    fails gmc_integrator/edge_stub_blocked {
        olive::gmc_integrator::edge_stub [dict create m4 [list {a 0 5.445 5 5.75}]] \
            inp {10 4.85 20 5.15} left {-2.24 -1.27 106.02 132.81}
    } {the track of inp cannot reach the left edge at y = 5.00}
    fails gmc_integrator/edge_stub_side {
        olive::gmc_integrator::edge_stub {} inp {10 4.85 20 5.15} top {-2.24 -1.27 106.02 132.81}
    } {inp has the side 'top', expected left or right}
}
