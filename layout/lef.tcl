# LEF driver for the blocks

# Direction and use of every port
set pins {
    gmc_integrator {
        inp  {input signal}
        inn  {input signal}
        outp {output signal}
        outn {output signal}
        vc   {input signal}
        vdd  {inout power}
        vss  {inout ground}
    }
}

# Run the body under catch, because an uncaught error would leave Magic at its prompt
if {[catch {
    set name $env(OLIVE_CELL)
    set gds $env(OLIVE_GDS)
    set lef $env(OLIVE_LEF)
    lassign $env(OLIVE_BBOX) left bottom right top
    if {![dict exists $pins $name]} {
        error "no port table for '$name'"
    }
    if {![file exists $gds]} {
        error "no GDS at $gds"
    }

    # Read the block as make built it
    puts "lef: reading $gds"
    gds read $gds
    load $name -silent
    select top cell

    # Check the labelled ports against the table
    set found {}
    for {set index [port first]} {$index != -1} {set index [port $index next]} {
        lappend found [port $index name]
    }
    set wanted [dict keys [dict get $pins $name]]
    if {[lsort $found] ne [lsort $wanted]} {
        error "$name has the ports {$found}, expected {$wanted}"
    }

    # Set each port's direction and use
    dict for {port entry} [dict get $pins $name] {
        lassign $entry class use
        port $port class $class
        port $port use $use
    }

    # Take the GDS bounding box, which reaches past Magic's own where Magic
    # grows the thick-oxide marker on output. The values are in um, because the
    # kit's magicrc sets units microns.
    property FIXED_BBOX [list $left $bottom $right $top]

    # Write pins and obstructions only, into the working folder
    set raw [file join [pwd] $name.lef]
    file delete $raw
    lef write $raw -hide
    if {![file exists $raw]} {
        error "Magic wrote no LEF for $name"
    }

    # Refuse a size other than the box asked for, as other units in Magic would give
    set file [open $raw]
    set text [read $file]
    close $file
    set width [format %.3f [expr {$right - $left}]]
    set height [format %.3f [expr {$top - $bottom}]]
    if {![regexp {\n\s*SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> size_x size_y]
            || $size_x ne $width || $size_y ne $height} {
        error "the LEF of $name is not $width by $height um"
    }

    # Add the title
    set file [open $lef w]
    puts $file "# $name abstract, generated from build/gds/$name.gds by layout/lef.tcl (Magic's lef write -hide)"
    puts $file "# make build/lef/$name.lef writes it, and make lef copies it into lef/"
    puts -nonewline $file $text
    close $file
    file delete $raw
    puts "lef: wrote $lef"
} message]} {
    puts stderr "lef: $message"
    exit 1
}
quit -noprompt
