# Antenna repair joins diodes to the nets that block/keep.tcl marked, and
# OpenROAD stops with ODB-0373 where a diode would join a dont_touch net
# (design review, G2). A diode is no powered reader and antenna repair
# inserts nothing else, so this hook lifts the marks of the nets for the
# span of each antenna repair and sets them again after it. ORFS sources it
# before global and before detailed routing, the two stages that repair
# antennas, inside a proc, hence the namespace.

namespace eval antenna {}

proc antenna::marked_nets {} {
    set nets {}
    foreach net [[ord::get_db_block] getNets] {
        if {[$net isDoNotTouch]} {
            lappend nets $net
        }
    }
    return $nets
}

# OpenROAD's repair_antennas, with the marks of the nets lifted around it
proc antenna::repair {args} {
    set nets [marked_nets]
    foreach net $nets {
        $net setDoNotTouch 0
    }
    puts "antenna: [llength $nets] dont_touch nets open to antenna repair"
    try {
        return [::antenna::openroad_repair {*}$args]
    } finally {
        foreach net $nets {
            $net setDoNotTouch 1
        }
    }
}

if {[info commands ::antenna::openroad_repair] eq ""} {
    rename ::repair_antennas ::antenna::openroad_repair
    interp alias {} ::repair_antennas {} ::antenna::repair
}
