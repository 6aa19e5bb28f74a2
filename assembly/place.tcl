# Placement of the logic rows, centred in the cell.

namespace eval place {
    variable least_sites 4
    # Licon, gate and licon.11 on each side. Where a gate has gates on both
    # sides its contact pad sits between two gate lines, and at 0.46 the
    # pad comes 0.24 from them, under our poly.2; such cells take 0.48
    # unless their description gives its own pitches.
    variable pitch 0.46
    variable inner_pitch 0.48
    variable header_pitch 0.46
}

# A net that stands in one inner column of one row only joins two devices
# in series there and needs no contact.
proc place::contacted {row others} {
    set all [concat $row $others]
    set last [expr {[llength $row] - 1}]
    set columns {}
    for {set column 0} {$column <= $last} {incr column 2} {
        set net [lindex $row $column]
        set inner [expr {$column > 0 && $column < $last}]
        if {$inner && $net ni {VGND VVDD Y} && [llength [lsearch -all -exact $all $net]] == 1} {
            continue
        }
        lappend columns [expr {$column / 2}]
    }
    return $columns
}

proc place::pitches {body fingers} {
    variable pitch
    variable inner_pitch
    if {[dict exists $body pitches]} {
        return [dict get $body pitches]
    }
    return [lrepeat $fingers [expr {$fingers > 2 ? $inner_pitch : $pitch}]]
}

# Width of the device in each gate column of a row, as describe::check
# matched them.
proc place::finger_widths {row devices} {
    set widths {}
    set placed {}
    for {set column 1} {$column < [llength $row]} {incr column 2} {
        set ends [lsort [list [lindex $row [expr {$column - 1}]] [lindex $row [expr {$column + 1}]]]]
        dict for {device terminals} $devices {
            if {$device ni $placed && [dict get $terminals g] eq [lindex $row $column]
                    && [lsort [list [dict get $terminals d] [dict get $terminals s]]] eq $ends} {
                lappend placed $device
                lappend widths [dict get $terminals w]
                break
            }
        }
    }
    return $widths
}

proc place::span {pitches} {
    return [expr {2 * ([relaxed::value licon.5a] + $fet::cut / 2.0) + [tcl::mathop::+ {*}$pitches]}]
}

proc place::width {pitches} {
    variable least_sites
    set sites [expr {int(ceil(([span $pitches] + 2 * $frame::edge_ndiff) / $frame::site - 1e-6))}]
    return [expr {max($sites, $least_sites) * $frame::site}]
}

# The rows as wire::arrange reads them before anything is drawn: which
# columns carry licons, without their heights.
proc place::sketch {upper lower width} {
    set sketch [dict create width $width upper $upper lower $lower nmos {cuts {}} pmos {cuts {}}]
    foreach column [contacted $lower $upper] {
        dict set sketch nmos cuts $column {}
    }
    foreach column [contacted $upper $lower] {
        dict set sketch pmos cuts $column {}
    }
    return $sketch
}

# Column centres and gate edges from the left edge of the diffusion.
proc place::positions {left pitches} {
    set x [expr {$left + [relaxed::value licon.5a] + $fet::cut / 2.0}]
    set columns [list $x]
    foreach pitch $pitches {
        set x [shape::snap [expr {$x + $pitch}]]
        lappend columns $x
    }
    set gates {}
    foreach a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        lappend gates [shape::snap [expr {($a + $b) / 2.0 - $fet::length / 2.0}]]
    }
    return [list $columns $gates]
}

# Draw both rows and the poly that joins each gate across the band.
proc place::logic {name body} {
    set rows [dict get $body rows]
    set upper [dict get $rows pmos]
    set lower [dict get $rows nmos]
    set fingers [expr {([llength $upper] - 1) / 2}]
    set nmos_widths [finger_widths $lower [dict get $body nmos]]
    set pmos_widths [finger_widths $upper [dict get $body pmos]]
    frame::check_stack [tcl::mathfunc::max {*}$nmos_widths] [tcl::mathfunc::max {*}$pmos_widths] $header::width
    set pitches [pitches $body $fingers]
    set width [width $pitches]
    set lower_contacted [contacted $lower $upper]
    set upper_contacted [contacted $upper $lower]

    # Centred where the gate contacts fit, else as near the middle as they
    # do; wire::logic names the failure where they fit nowhere.
    set sketch [sketch $upper $lower $width]
    set centred [shape::snap [expr {($width - [span $pitches]) / 2.0}]]
    set shifts {0}
    for {set step 1} {$step * 0.005 <= $centred - $frame::edge_ndiff + 1e-6} {incr step} {
        lappend shifts [expr {$step * 0.005}] [expr {-$step * 0.005}]
    }
    foreach shift [concat $shifts 0] {
        lassign [positions [shape::snap [expr {$centred + $shift}]] $pitches] columns gates
        if {[llength [wire::arrange [dict replace $sketch columns $columns gates $gates]]]} {
            break
        }
    }
    set nmos [fet::row nfet_01v8 ${name}_nmos $columns $gates $nmos_widths $frame::ndiff_bottom $lower_contacted]
    set pmos [fet::row pfet_01v8 ${name}_pmos $columns $gates $pmos_widths $frame::pdiff_bottom $upper_contacted]
    foreach gate $gates {
        shape::paint poly $gate $frame::ndiff_top [expr {$gate + $fet::length}] $frame::pdiff_bottom
    }
    return [dict create width $width columns $columns gates $gates \
        nmos $nmos pmos $pmos upper $upper lower $lower]
}

# Left edge of the header's diffusion and its pitch, so that its drains
# stand over the VVDD columns of the pMOS row: two VVDD columns take both
# drains, one takes the first drain. Site B's bypass stands over the first
# drain, so a cell whose header would then pass the side edge is refused
# rather than built with the bypass off VVDD.
proc place::header {name placed} {
    variable header_pitch
    set upper [dict get $placed upper]
    set columns [dict get $placed columns]
    set width [dict get $placed width]
    set half [expr {[relaxed::value licon.5a] + $fet::cut / 2.0}]
    set vvdd [lmap column [wire::columns_of $upper VVDD] {lindex $columns $column}]
    switch [llength $vvdd] {
        1 {
            set pitch $header_pitch
            set left [expr {[lindex $vvdd 0] - $half}]
        }
        2 {
            set pitch [expr {([lindex $vvdd 1] - [lindex $vvdd 0]) / 2.0}]
            if {$pitch < $header_pitch - 1e-6} {
                error "cell $name: the VVDD columns are [format %.3f [expr {2 * $pitch}]] um apart; the header drains stand at least [expr {2 * $header_pitch}] um apart"
            }
            # gencell centres each header gate in its pitch
            if {abs($pitch * 100 - round($pitch * 100)) > 1e-6} {
                error "cell $name: the VVDD columns are [format %.3f [expr {2 * $pitch}]] um apart, which puts the header gates off the 5 nm grid"
            }
            set left [expr {[lindex $vvdd 0] - $half}]
        }
        default {
            error "cell $name: the pMOS row has [llength $vvdd] VVDD columns; the header joins one or two"
        }
    }
    if {$left < $frame::edge_ndiff - 1e-6 || $left + 2 * $pitch + 2 * $half > $width - $frame::edge_ndiff + 1e-6} {
        error "cell $name: the header over the VVDD columns would reach past [format %.3f $frame::edge_ndiff] um from a side edge"
    }
    return [list [shape::snap $left] [shape::snap $pitch]]
}
