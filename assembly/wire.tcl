# li1 wiring of the logic rows: contacted columns, gate contacts in the
# band, VVDD up to the header drains, and each signal net from its pMOS
# column through the band to its nMOS column.

namespace eval wire {}

proc wire::band_cut_bottom {} {
    return [expr {$frame::ndiff_top + [relaxed::value licon.14]}]
}

# Nets other than the rails that stand in both rows.
proc wire::crossings {upper lower} {
    set nets {}
    for {set column 0} {$column < [llength $upper]} {incr column 2} {
        set net [lindex $upper $column]
        if {$net ni {VGND VVDD} && $net in $lower && $net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

proc wire::columns_of {row net} {
    set found {}
    for {set column 0} {$column < [llength $row]} {incr column 2} {
        if {[lindex $row $column] eq $net} {
            lappend found [expr {$column / 2}]
        }
    }
    return $found
}

# nMOS columns: li1 around the cuts on both sides, up to li.3 below the
# gate contacts; VGND columns run down into the rail.
proc wire::nmos_columns {placed} {
    set li_around $fet::li_around
    set nmos [dict get $placed nmos]
    set lower [dict get $placed lower]
    set half [expr {$fet::cut / 2.0 + $li_around}]
    set top [expr {[band_cut_bottom] - [relaxed::value li.3]}]
    set rail_top [expr {$frame::li_rail / 2.0}]
    set boxes {}
    dict for {column offsets} [dict get $nmos cuts] {
        set x [lindex [dict get $nmos columns] $column]
        set net [lindex $lower [expr {2 * $column}]]
        if {$net eq "VGND"} {
            set bottom 0
        } else {
            set bottom [expr {$rail_top + [relaxed::value li.3]}]
        }
        set box [list [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
        shape::fill li $box
        dict set boxes $column $box
    }
    return $boxes
}

# pMOS columns: li1 past the end cuts; VVDD columns rise to the header.
proc wire::pmos_columns {placed header} {
    set li_around $fet::li_around
    set pmos [dict get $placed pmos]
    set upper [dict get $placed upper]
    set half [expr {$fet::cut / 2.0}]
    set boxes {}
    dict for {column offsets} [dict get $pmos cuts] {
        set x [lindex [dict get $pmos columns] $column]
        set net [lindex $upper [expr {2 * $column}]]
        set bottom [expr {[lindex $offsets 0] - $li_around}]
        set top [expr {[lindex $offsets end] + $fet::cut + $li_around}]
        if {$net eq "VVDD"} {
            set aligned [lsearch -real -exact [lmap drain [dict get $header drains] {shape::snap $drain}] [shape::snap $x]]
            if {$aligned < 0} {
                error "wire: the VVDD column at x [format %.3f $x] meets no header drain; sideways VVDD wiring is not built"
            }
            set top [dict get $header vvdd_top]
        }
        set box [list [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
        shape::fill li $box
        dict set boxes $column $box
    }
    return $boxes
}

# Each signal net runs down its pMOS column through the band, then along
# the nMOS row over uncontacted diffusion to its nMOS column.
proc wire::cross {placed nmos_boxes} {
    set pins {}
    set upper [dict get $placed upper]
    set lower [dict get $placed lower]
    set half [expr {$fet::cut / 2.0}]
    foreach net [crossings $upper $lower] {
        set from [columns_of $upper $net]
        set to [columns_of $lower $net]
        if {[llength $from] != 1 || [llength $to] != 1} {
            error "wire: net $net stands in [llength $from] pMOS and [llength $to] nMOS columns; only one of each is built"
        }
        set x [lindex [dict get $placed pmos columns] [lindex $from 0]]
        lassign [dict get $nmos_boxes [lindex $to 0]] x1 y1 x2 y2
        set bar_bottom [expr {$y2 - $fet::cut}]
        set pmos_bottom [expr {[lindex [dict get $placed pmos cuts [lindex $from 0]] 0] - $fet::li_around}]
        shape::paint li [expr {$x - $half}] $bar_bottom [expr {$x + $half}] $pmos_bottom
        shape::paint li [expr {min($x - $half, $x1)}] $bar_bottom [expr {max($x + $half, $x2)}] $y2
        set cut_bottom [band_cut_bottom]
        dict set pins $net [list [expr {$x - $half}] $cut_bottom [expr {$x + $half}] [expr {$cut_bottom + $fet::cut}]]
    }
    return $pins
}

# Gate contacts in the band, one row of licons. An outer gate's pad goes
# outward as far as the li1 of a net crossing the band next to it needs.
proc wire::gates {name placed} {
    set li_around $fet::li_around
    set upper [dict get $placed upper]
    set lower [dict get $placed lower]
    set gates [dict get $placed nmos gates]
    set columns [dict get $placed pmos columns]
    set crossing [crossings $upper $lower]
    set cut $fet::cut
    set bottom [band_cut_bottom]
    set last [expr {[llength $gates] - 1}]
    set width [dict get $placed width]
    set pins {}
    for {set index 0} {$index <= $last} {incr index} {
        set gate [lindex $gates $index]
        set input [lindex $upper [expr {2 * $index + 1}]]
        set left [expr {$gate + $fet::length / 2.0 - $cut / 2.0}]
        set neighbours {}
        foreach column [list $index [expr {$index + 1}]] side {left right} {
            if {[lindex $upper [expr {2 * $column}]] in $crossing} {
                lappend neighbours $side [lindex $columns $column]
            }
        }
        if {[dict exists $neighbours right]} {
            set limit [expr {[dict get $neighbours right] - $cut / 2.0 - [relaxed::value li.3] - $li_around - $cut}]
            set left [expr {min($left, $limit)}]
        }
        if {[dict exists $neighbours left]} {
            set limit [expr {[dict get $neighbours left] + $cut / 2.0 + [relaxed::value li.3] + $li_around}]
            set left [expr {max($left, $limit)}]
        }
        lassign [fet::poly_contact [shape::snap $left] $bottom 1 $gate [expr {$gate + $fet::length}]] poly box
        lassign $poly pad_left - pad_right
        if {$pad_left < $frame::edge_poly - 1e-6 || $pad_right > $width - $frame::edge_poly + 1e-6} {
            error "cell $name: the contact of gate $input needs poly beyond $frame::edge_poly um from the side edge"
        }
        dict set pins $input $box
    }
    return $pins
}

proc wire::logic {name placed header} {
    set nmos_boxes [nmos_columns $placed]
    pmos_columns $placed $header
    set pins [gates $name $placed]
    return [dict merge $pins [cross $placed $nmos_boxes]]
}
