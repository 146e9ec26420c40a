# olive-ladder xschem set-up

# Use the IHP kit whatever PDK the shell names
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2

# Read the kit's own set-up
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Add the project's symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
