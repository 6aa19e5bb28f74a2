# Pins of the demo block's antenna case, which block/config.mk sources as
# IO_CONSTRAINTS. sleep_far enters on met4 at the middle of the top edge
# and the data pins of far_gate sit at the middle of the bottom edge, so
# the one SLEEP pin on sleep_far lies across the block from its pin. The
# other pins are left to the pin placer.

namespace eval pins {}

proc pins::place {} {
    set block [ord::get_db_block]
    set die [$block getDieArea]
    set unit [$block getDbUnitsPerMicron]
    set middle [expr {([$die xMin] + [$die xMax]) / 2.0 / $unit}]
    set top [expr {[$die yMax] / double($unit)}]
    set bottom [expr {[$die yMin] / double($unit)}]
    place_pin -pin_name sleep_far -layer met4 -location [list $middle $top] -force_to_die_boundary
    foreach pin {far_a far_b far_y} offset {-2 0 2} {
        place_pin -pin_name $pin -layer met2 -location [list [expr {$middle + $offset}] $bottom] -force_to_die_boundary
    }
}

pins::place
