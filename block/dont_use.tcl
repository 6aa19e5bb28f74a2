# ORFS's floorplan runs repair_timing, sizeup among its moves, before any
# stage applies DONT_USE_CELLS. S0, S1 and S2 share one footprint, so a
# block that misses its clock at floorplan has its configurations resized
# (design review, G3). Applying the list here keeps every configuration
# from the first stage on. ORFS sources this file inside a proc, hence the
# namespace.

namespace eval dont_use {}

# Whether a name or pattern of DONT_USE_CELLS covers MASTER, as
# set_dont_use reads them
proc dont_use::listed {master} {
    foreach pattern $::env(DONT_USE_CELLS) {
        if {[string match $pattern $master]} {
            return 1
        }
    }
    return 0
}

# The pg masters of the block that DONT_USE_CELLS leaves out, each of which
# the resizer could turn into another configuration.
proc dont_use::missing {} {
    set missing {}
    foreach inst [[ord::get_db_block] getInsts] {
        set master [[$inst getMaster] getName]
        if {[string match pg_* $master] && ![listed $master] && $master ni $missing} {
            lappend missing $master
        }
    }
    return [lsort $missing]
}

proc dont_use::apply {} {
    if {![info exists ::env(DONT_USE_CELLS)]} {
        error "dont_use: DONT_USE_CELLS is not set; it must name every pg cell of the block"
    }
    set missing [missing]
    if {[llength $missing]} {
        error "dont_use: DONT_USE_CELLS leaves out [join $missing {, }], which the resizer could turn into another configuration"
    }
    set_dont_use $::env(DONT_USE_CELLS)
    puts "dont_use: the [llength $::env(DONT_USE_CELLS)] names of DONT_USE_CELLS apply before the floorplan's repair_timing"
}

dont_use::apply
