# Prints, for a three-gate description, the pitch sets of the sweep in
# "vuvia-header: design of the cells" ("The first-release functions")
# that fit the cell's gate contacts, with the number of contacts that take
# two licons, the number of raised nMOS landings and the sum of the
# pitches, in that order of preference:
#   tclsh doc/pitches.tcl cells/pg_aoi21_1.tcl
# The rows are tried centred and 0.05 and 0.1 um to either side, where
# place::logic tries every 5 nm step, so a set that fits here fits there.
# A sweep takes a few minutes on one core.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach source {rules/relaxed.tcl pcells/shapes.tcl pcells/fet.tcl pcells/via.tcl pcells/header.tcl
        assembly/describe.tcl assembly/frame.tcl assembly/place.tcl assembly/wire.tcl} {
    source [file join $root $source]
}

if {$argc != 1} {
    puts stderr "usage: tclsh doc/pitches.tcl DESCRIPTION"
    exit 1
}
lassign [describe::load [lindex $argv 0]] name body kind
set upper [dict get $body rows pmos]
set lower [dict get $body rows nmos]
if {$kind ne "gate" || [llength $upper] != 7} {
    puts stderr "pitches: $name is no gate with three gates in a row"
    exit 1
}
# The grid of the sweep, at 6 sites
set outer {0.46 0.48 0.50 0.53 0.55 0.60}
set middle {0.46 0.48 0.50 0.53 0.55 0.60 0.65 0.70 0.75}
set last {0.46 0.48 0.50 0.53 0.55 0.60 0.65 0.70}
set width [expr {6 * $frame::site}]
set sketch [place::sketch $upper $lower $width]
set rows {}
foreach first $outer {
    foreach second $middle {
        foreach third $last {
            set pitches [list $first $second $third]
            if {[place::width $pitches] > $width + 1e-6} {
                continue
            }
            set centred [shape::snap [expr {($width - [place::span $pitches]) / 2.0}]]
            foreach shift {0 -0.05 0.05 -0.1 0.1} {
                if {abs($shift) > $centred - $frame::edge_ndiff + 1e-6} {
                    continue
                }
                lassign [place::positions [shape::snap [expr {$centred + $shift}]] $pitches] columns gates
                set arranged [wire::arrange [dict replace $sketch columns $columns gates $gates]]
                if {[llength $arranged]} {
                    set second_licons 0
                    dict for {index pad} [dict get $arranged pads] {
                        incr second_licons [expr {[lindex $pad 2] - 1}]
                    }
                    lappend rows [list $second_licons [llength [dict get $arranged raised]] \
                        [format %.2f [tcl::mathop::+ {*}$pitches]] $pitches $shift]
                    break
                }
            }
        }
    }
}
puts "$name: [llength $rows] pitch sets fit"
puts "licons  raised  sum   pitches         shift"
foreach row [lsort -integer -decreasing -index 0 [lsort -integer -decreasing -index 1 [lsort -real -index 2 $rows]]] {
    lassign $row second_licons raised sum pitches shift
    puts [format "%-7s %-7s %-5s %-15s %s" $second_licons $raised $sum $pitches $shift]
}
