# GDS driver for the samples and blocks

set root [file dirname [file dirname [file normalize [info script]]]]

# Run the body under catch, because an uncaught error would leave Magic at its prompt
if {[catch {
    source [file join $root layout samples.tcl]
    olive::samples::load_all $root
    set output $env(OLIVE_GDS)
    file mkdir $output

    # Start from an empty folder, because load reads any stale .mag of the same name
    if {[glob -nocomplain *.mag] ne {}} {
        error "the working folder [pwd] already holds .mag files"
    }

    foreach name $env(OLIVE_CELLS) {
        puts "build: drawing $name"
        load $name -silent
        set generator [file join $root layout $name.tcl]
        if {[file exists $generator]} {
            source $generator
            olive::${name}::draw
        } else {
            olive::samples::draw $name
        }
        save $name

        # Refuse a GDS that Magic could not write cleanly (an unfilled via, say)
        set gds [file join $output $name.gds]
        feedback clear
        gds write $gds
        if {[feedback count] > 0} {
            file delete $gds
            error "$name: Magic reported [feedback count] problems while writing GDS"
        }
        puts "build: wrote $gds"
    }
} message]} {
    puts stderr "build: $message"
    exit 1
}
quit -noprompt
