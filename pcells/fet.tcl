# Fingered FET over Magic's gencell, with every licon drawn as its own tile.
# Magic writes the cuts of a contact area at the kit's spacing whatever our
# rules say, so gencell draws the device and we replace its contact areas.

namespace eval fet {
    variable cut 0.17
    variable length 0.15
    # li1 past a licon on two opposite sides (li.5)
    variable li_around 0.08
    variable devices {
        nfet_01v8     {generator sky130::sky130_fd_pr__nfet_01v8     diffusion ndiff contact ndc}
        pfet_01v8     {generator sky130::sky130_fd_pr__pfet_01v8     diffusion pdiff contact pdc}
        pfet_01v8_hvt {generator sky130::sky130_fd_pr__pfet_01v8_hvt diffusion pdiff contact pdc}
    }
}

# Least diffusion width that holds two licons at our spacing.
proc fet::least_width {} {
    variable cut
    return [expr {2 * $cut + [relaxed::value licon.2] + 2 * [relaxed::value licon.5a]}]
}

# Licon positions along one span: as many as fit at our spacing, packed
# from its start, and at least two.
proc fet::cut_offsets {start end} {
    variable cut
    set spacing [relaxed::value licon.2]
    set room [expr {$end - $start}]
    set count [expr {int(floor(($room - $cut) / ($cut + $spacing) + 1e-6)) + 1}]
    if {$count < 2} {
        error "fet: a span of [format %.3f $room] um holds fewer than two cuts"
    }
    set offsets {}
    for {set index 0} {$index < $count} {incr index} {
        lappend offsets [shape::snap [expr {$start + $index * ($cut + $spacing)}]]
    }
    return $offsets
}

proc fet::check_width {device name width contacted} {
    # gencell draws the device about its centre, so an odd 5 nm width
    # would come out a grid step wider than asked.
    if {abs($width * 100 - round($width * 100)) > 1e-6} {
        error "fet: $name ($device) has W $width um; W must be a whole number of 10 nm"
    }
    if {[llength $contacted] && $width < [least_width] - 1e-6} {
        error "fet: $name ($device) has W [format %.2f $width] um; a contacted column needs at least [format %.2f [least_width]] um for two licons"
    }
}

# Draw device NAME with nf fingers at the contacted pitch, diffusion
# lower-left at (x, y). contacted lists the columns (0 to nf) that get licons.
# Returns a dict: columns (x centres), gates (x of each gate's left edge),
# diffusion {x1 y1 x2 y2} and cuts {column {y1 y2 ...}}.
proc fet::draw {device name x y width fingers contacted pitch} {
    variable devices
    variable cut
    variable length
    if {![dict exists $devices $device]} {
        error "fet: $name uses $device, which is not one of [dict keys $devices]"
    }
    check_width $device $name $width $contacted
    set kind [dict get $devices $device]
    set diffusion [dict get $kind diffusion]
    set contact [dict get $kind contact]
    set enclosure [relaxed::value licon.5a]
    set gap [expr {($pitch - $length - $cut) / 2.0}]
    if {$gap < [relaxed::value licon.11] - 1e-6} {
        error "fet: pitch $pitch leaves [format %.3f $gap] um from licon to gate, under licon.11"
    }

    # Device from gencell
    box 0 0 0 0
    magic::gencell [dict get $kind generator] $name \
        w $width l $length nf $fingers m 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 min_effl 0 min_allc 0 \
        dev_sub_type {} \
        gate_to_diffcont [expr {$gap + $cut / 2.0}] \
        diff_surround $enclosure \
        gate_extension [relaxed::value poly.8] \
        diff_extension [relaxed::value poly.7]
    select cell $name
    move to [shape::um $x] [shape::um [expr {$y - [relaxed::value poly.8]}]]
    select clear
    flatten -doinplace $name

    # Own cuts in place of the contact areas
    set top [expr {$y + $width}]
    set columns {}
    set gates {}
    set cuts {}
    for {set column 0} {$column <= $fingers} {incr column} {
        set centre [expr {$x + $enclosure + $cut / 2.0 + $column * $pitch}]
        lappend columns $centre
        if {$column < $fingers} {
            lappend gates [expr {$centre + $cut / 2.0 + $gap}]
        }
        set x1 [expr {$centre - $cut / 2.0}]
        set x2 [expr {$centre + $cut / 2.0}]
        shape::erase $contact $x1 $y $x2 $top
        shape::erase li $x1 [expr {$y - 0.1}] $x2 [expr {$top + 0.1}]
        shape::paint $diffusion $x1 $y $x2 $top
        if {$column in $contacted} {
            set offsets [cut_offsets [expr {$y + $enclosure}] [expr {$top - $enclosure}]]
            foreach offset $offsets {
                shape::paint $contact $x1 $offset $x2 [expr {$offset + $cut}]
            }
            shape::paint li $x1 [lindex $offsets 0] $x2 [expr {[lindex $offsets end] + $cut}]
            dict set cuts $column $offsets
        }
    }
    set right [expr {[lindex $columns end] + $cut / 2.0 + $enclosure}]
    return [dict create columns $columns gates $gates \
        diffusion [list $x $y $right $top] cuts $cuts]
}

# A row of count poly licons from (x, y), their lower-left, at our spacing.
# The poly pad runs licon.8a past the end cuts on two opposite sides, to
# left and right (style across) or above and below (style along), licon.8
# on the other two, and reaches over the gate lines from left to right;
# li1 runs li.5 past the end cuts. Returns the poly pad and the li1 box as
# {x1 y1 x2 y2}, without drawing them.
proc fet::poly_contact_shape {x y count left right {style across}} {
    variable cut
    variable li_around
    set end [expr {$x + [contact_span $count]}]
    if {$style eq "across"} {
        set sides [relaxed::value licon.8a]
        set ends [relaxed::value licon.8]
    } elseif {$style eq "along"} {
        set sides [relaxed::value licon.8]
        set ends [relaxed::value licon.8a]
    } else {
        error "fet: no contact style '$style'; the styles are across and along"
    }
    set poly [list [expr {min($left, $x - $sides)}] [expr {$y - $ends}] \
        [expr {max($right, $end + $sides)}] [expr {$y + $cut + $ends}]]
    set li [list [expr {$x - $li_around}] $y [expr {$end + $li_around}] [expr {$y + $cut}]]
    return [list $poly $li]
}

# Width of count licons in a row at our spacing
proc fet::contact_span {count} {
    variable cut
    return [expr {$count * $cut + ($count - 1) * [relaxed::value licon.2]}]
}

# Draw the contact of fet::poly_contact_shape and return its shape.
proc fet::poly_contact {x y count left right {style across}} {
    variable cut
    set shape [poly_contact_shape $x $y $count $left $right $style]
    lassign $shape poly li
    shape::fill poly $poly
    set step [expr {$cut + [relaxed::value licon.2]}]
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$x + $index * $step}]
        shape::paint polycont $start $y [expr {$start + $cut}] [expr {$y + $cut}]
    }
    shape::fill li $li
    return $shape
}

# A row of single-finger devices at the columns' x centres, each gate
# between two columns and each finger with its own width. Each finger
# comes from gencell; the diffusion between a gate and its columns is
# painted at the narrower width of the two fingers that share a column, so
# a wider finger keeps its full width only poly.7 past its gate.
# Returns a dict: columns, gates, widths (of the columns), cuts.
proc fet::row {device name columns gates widths y contacted} {
    variable devices
    variable cut
    variable length
    if {![dict exists $devices $device]} {
        error "fet: $name uses $device, which is not one of [dict keys $devices]"
    }
    set kind [dict get $devices $device]
    set diffusion [dict get $kind diffusion]
    set contact [dict get $kind contact]
    set enclosure [relaxed::value licon.5a]
    set extension [relaxed::value poly.7]
    set half [expr {$cut / 2.0 + $enclosure}]
    set fingers [llength $gates]

    # Width of each column: the narrower finger beside it
    set column_widths {}
    for {set column 0} {$column <= $fingers} {incr column} {
        set beside {}
        if {$column > 0} {
            lappend beside [lindex $widths [expr {$column - 1}]]
        }
        if {$column < $fingers} {
            lappend beside [lindex $widths $column]
        }
        lappend column_widths [tcl::mathfunc::min {*}$beside]
    }
    foreach finger_width $widths index [lsearch -all $widths *] {
        check_width $device ${name}_$index $finger_width {}
    }
    for {set column 0} {$column <= $fingers} {incr column} {
        if {$column in $contacted && [lindex $column_widths $column] < [least_width] - 1e-6} {
            error "fet: $name column $column is [format %.2f [lindex $column_widths $column]] um wide; a contacted column needs at least [format %.2f [least_width]] um for two licons"
        }
    }

    # Gaps: licon.11 beside contacted columns, poly.4 at a width step
    for {set index 0} {$index < $fingers} {incr index} {
        set gate [lindex $gates $index]
        foreach column [list $index [expr {$index + 1}]] side {left right} {
            set x [lindex $columns $column]
            set gap [expr {$side eq "left" ? $gate - $x - $cut / 2.0 : $x - $cut / 2.0 - $gate - $length}]
            if {$column in $contacted && $gap < [relaxed::value licon.11] - 1e-6} {
                error "fet: $name gate $index is [format %.3f $gap] um from the licons of column $column, under licon.11"
            }
        }
        if {$index > 0} {
            set space [expr {$gate - [lindex $gates [expr {$index - 1}]] - $length}]
            if {$space < [relaxed::value poly.2] - 1e-6} {
                error "fet: $name gates [expr {$index - 1}] and $index stand [format %.3f $space] um apart, under poly.2"
            }
            set before [lindex $widths [expr {$index - 1}]]
            set width [lindex $widths $index]
            if {$before != $width} {
                set space [expr {$gate - [lindex $gates [expr {$index - 1}]] - $length - $extension}]
                if {$space < [relaxed::value poly.4] - 1e-6} {
                    error "fet: $name steps from W $before to W $width between gates [expr {$index - 1}] and $index, [format %.3f $space] um from the narrower gate, under poly.4"
                }
            }
        }
    }

    # Fingers from gencell
    foreach gate $gates width $widths index [lsearch -all $gates *] {
        box 0 0 0 0
        magic::gencell [dict get $kind generator] ${name}_$index \
            w $width l $length nf 1 m 1 guard 0 topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0 min_effl 0 min_allc 0 \
            dev_sub_type {} \
            gate_to_diffcont [expr {$extension - $half}] \
            diff_surround $enclosure \
            gate_extension [relaxed::value poly.8] \
            diff_extension $extension
        select cell ${name}_$index
        move to [shape::um [expr {$gate - $extension}]] [shape::um [expr {$y - [relaxed::value poly.8]}]]
        select clear
        flatten -doinplace ${name}_$index
        set left [expr {$gate - $extension}]
        set right [expr {$gate + $length + $extension}]
        shape::erase $contact $left $y $right [expr {$y + $width}]
        shape::erase li $left [expr {$y - 0.1}] $right [expr {$y + $width + 0.1}]
        shape::paint $diffusion $left $y $gate [expr {$y + $width}]
        shape::paint $diffusion [expr {$gate + $length}] $y $right [expr {$y + $width}]
    }

    # Diffusion from each gate to its columns
    foreach gate $gates index [lsearch -all $gates *] {
        set x1 [expr {[lindex $columns $index] - $half}]
        set x2 [expr {[lindex $columns [expr {$index + 1}]] + $half}]
        shape::paint $diffusion $x1 $y $gate [expr {$y + [lindex $column_widths $index]}]
        shape::paint $diffusion [expr {$gate + $length}] $y $x2 [expr {$y + [lindex $column_widths [expr {$index + 1}]]}]
    }

    # Own cuts
    set cuts {}
    foreach column $contacted {
        set x [lindex $columns $column]
        set top [expr {$y + [lindex $column_widths $column]}]
        set offsets [cut_offsets [expr {$y + $enclosure}] [expr {$top - $enclosure}]]
        set x1 [expr {$x - $cut / 2.0}]
        set x2 [expr {$x + $cut / 2.0}]
        foreach offset $offsets {
            shape::paint $contact $x1 $offset $x2 [expr {$offset + $cut}]
        }
        shape::paint li $x1 [lindex $offsets 0] $x2 [expr {[lindex $offsets end] + $cut}]
        dict set cuts $column $offsets
    }
    return [dict create columns $columns gates $gates widths $column_widths cuts $cuts]
}
