# The audits' steps inside Magic, which runs with the derived tech file.
# Each result is a line that starts with "audit:", for the tclsh side.

namespace eval audit {}

proc audit::open_cell {path} {
    set name [file rootname [file tail $path]]
    load [file rootname $path] -silent
    if {[cellname list window] ne $name} {
        error "Magic could not load $path"
    }
    select top cell
    return $name
}

# Micrometres of each box, from Magic's internal units.
proc audit::micrometres {box} {
    set scale [cif scale out]
    return [lmap value $box {format %.3f [expr {$value * $scale}]}]
}

proc audit::check {paths} {
    drc style vuvia
    # Corners at their distance, as the kit's rules measure it. Magic's
    # default takes the larger of the two offsets, which puts the staggered
    # li1 of pg_nor2_1 (R18), 0.13 and 0.19 um apart, at 0.19 um.
    drc euclidean on
    foreach path $paths {
        set name [open_cell $path]
        # A violation at the cell's edge is marked outside its bounding box,
        # so the check and the list take 1 um more on every side.
        box grow c 1um
        drc check
        drc catchup
        foreach {message boxes} [drc listall why] {
            foreach box $boxes {
                puts "audit: violation $name [list $message] [micrometres $box]"
            }
        }
        puts "audit: checked $name"
    }
}

proc audit::write_cif {paths folder} {
    cif ostyle vuvia
    foreach path $paths {
        set name [open_cell $path]
        cif write [file join $folder $name]
        puts "audit: written $name [file join $folder $name.cif]"
    }
}

proc audit::run {step args} {
    # Magic rescales its grid when a layout saved without magscale comes
    # first, and the CIF rules then find nothing in the layouts after it.
    # The kit's layouts are at magscale 1 2.
    scalegrid 1 2
    if {[catch {$step {*}$args} message]} {
        puts "audit: error [list $message]"
    } else {
        puts "audit: done"
    }
    quit -noprompt
}
