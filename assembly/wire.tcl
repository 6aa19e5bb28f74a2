# Wiring of the logic rows: li1 on the contacted columns, gate contacts in
# the band, VVDD up to the header drains, each net that stands in both rows
# on an li1 trunk through the band, and met1 where li1 cannot pass.

namespace eval wire {
    # Two contacted nMOS columns closer than this cannot both carry li1 around
    # the same licon on both sides (li.5) and keep li.3 between them (R18).
    variable close 0.53
}

proc wire::band_cut_bottom {} {
    return [expr {$frame::ndiff_top + [relaxed::value licon.14]}]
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

proc wire::contacted_of {placed kind net} {
    set row [dict get $placed [expr {$kind eq "pmos" ? "upper" : "lower"}]]
    set cuts [dict get $placed $kind cuts]
    return [lmap column [columns_of $row $net] {
        if {![dict exists $cuts $column]} continue
        set column
    }]
}

proc wire::x {placed column} {
    return [lindex [dict get $placed columns] $column]
}

# Heights of the li1 and met1 that the wiring uses
proc wire::levels {} {
    set cut $fet::cut
    set around $fet::li_around
    set tile [via::kind mcon tile]
    set enclosure [relaxed::value m1.4]
    set spacing [relaxed::value ct.2]
    set nmos_bottom [expr {$frame::li_rail / 2.0 + [relaxed::value li.3]}]
    set pad_bottom [band_cut_bottom]
    set metal_bottom [expr {$frame::rail / 2.0 + [relaxed::value m1.2]}]
    set low_cut [expr {$metal_bottom + $enclosure}]
    set high_cut [expr {$low_cut + $tile + $spacing}]
    set pmos_bottom [expr {$frame::pdiff_bottom + [relaxed::value licon.5a] - $around}]
    set pmos_cut [expr {$pmos_bottom + $enclosure}]
    return [dict create \
        nmos_bottom $nmos_bottom \
        nmos_top [expr {$pad_bottom - [relaxed::value li.3]}] \
        pad_bottom $pad_bottom \
        pmos_bottom $pmos_bottom \
        metal_bottom $metal_bottom \
        nmos_cuts [list $low_cut $high_cut] \
        single_top [expr {$low_cut + $tile + $enclosure}] \
        rise_top [expr {$high_cut + $tile}] \
        rise_metal_top [expr {$high_cut + $tile + $enclosure}] \
        pmos_cuts [list $pmos_cut [expr {$pmos_cut + $tile + $spacing}]] \
        pmos_metal [list $pmos_bottom [expr {$pmos_cut + 2 * $tile + $spacing + $enclosure}]] \
        metal_top [expr {$frame::height / 2.0 - $frame::rail / 2.0 - [relaxed::value m1.2]}]]
}

# The wiring of each net, before anything is drawn. A net in both rows
# takes an li1 trunk: straight where both rows hold it in one column, else
# down from its pMOS column and along the top of the nMOS row, or up from
# its nMOS column and along the bottom of the pMOS row, over columns that
# carry no licons. Where neither is free it crosses in met1. A net with
# two contacted columns in one row is bridged in met1 over that row.
proc wire::plan {placed} {
    set upper [dict get $placed upper]
    set lower [dict get $placed lower]
    set pmos_cuts [dict get $placed pmos cuts]
    set nmos_cuts [dict get $placed nmos cuts]
    set nets {}
    foreach row [list $upper $lower] {
        for {set column 0} {$column < [llength $row]} {incr column 2} {
            set net [lindex $row $column]
            if {$net ni $nets && $net ni {VGND VVDD}} {
                lappend nets $net
            }
        }
    }
    set trunks {}
    set crossings {}
    set bridges {}
    foreach net $nets {
        set up [contacted_of $placed pmos $net]
        set down [contacted_of $placed nmos $net]
        if {[llength $up] > 1} {
            lappend bridges [list $net pmos $up]
        }
        if {[llength $down] > 1} {
            lappend bridges [list $net nmos $down]
        }
        if {![llength $up] || ![llength $down]} {
            continue
        }
        set found {}
        set pairs {}
        foreach p $up {
            foreach q $down {
                lappend pairs [list [expr {abs($p - $q)}] $p $q]
            }
        }
        foreach pair [lsort -integer -index 0 $pairs] {
            lassign $pair - p q
            if {$p == $q} {
                set found [list $net straight $p $q]
                break
            }
            set between [range [expr {min($p, $q) + 1}] [expr {max($p, $q)}]]
            if {![dict exists $nmos_cuts $p] && [free $nmos_cuts $between]} {
                set found [list $net down $p $q]
                break
            }
            if {![dict exists $pmos_cuts $q] && [free $pmos_cuts $between]} {
                set found [list $net up $p $q]
                break
            }
        }
        if {[llength $found]} {
            lappend trunks $found
        } else {
            lassign [lindex [lsort -integer -index 0 $pairs] 0] - p q
            lappend crossings [list $net $p $q]
        }
    }
    return [dict create trunks $trunks crossings $crossings bridges $bridges]
}

proc wire::range {from to} {
    set values {}
    for {set value $from} {$value < $to} {incr value} {
        lappend values $value
    }
    return $values
}

proc wire::free {cuts columns} {
    foreach column $columns {
        if {[dict exists $cuts $column]} {
            return 0
        }
    }
    return 1
}

# nMOS columns that carry met1: each takes two mcons on li1 that rises into
# the band where the gate contacts leave room, else one.
proc wire::landings {plan} {
    set landings {}
    foreach crossing [dict get $plan crossings] {
        lassign $crossing net p q
        if {$q ni $landings} {
            lappend landings $q
        }
    }
    foreach bridge [dict get $plan bridges] {
        lassign $bridge net kind columns
        if {$kind eq "nmos"} {
            foreach column $columns {
                if {$column ni $landings} {
                    lappend landings $column
                }
            }
        }
    }
    return $landings
}

# Tops of the nMOS columns whose li1 rises above the row.
proc wire::rising {placed plan raised} {
    set levels [levels]
    set tops {}
    foreach trunk [dict get $plan trunks] {
        lassign $trunk net kind p q
        switch $kind {
            straight {dict set tops $q [dict get $levels pmos_bottom]}
            up {dict set tops $q [expr {[dict get $levels pmos_bottom] + $fet::cut}]}
        }
    }
    foreach column $raised {
        dict set tops $column [dict get $levels rise_top]
    }
    return $tops
}

# li1 that the band's gate contacts must keep clear of: {x1 x2 top}, with
# top the highest y of a rise that ends in the band, or "band" for a trunk
# that crosses it.
proc wire::band_obstacles {placed plan tops} {
    set half [expr {$fet::cut / 2.0}]
    set levels [levels]
    set obstacles {}
    foreach trunk [dict get $plan trunks] {
        lassign $trunk net kind p q
        set x [x $placed [expr {$kind eq "down" ? $p : $q}]]
        lappend obstacles [list [expr {$x - $half}] [expr {$x + $half}] band]
    }
    dict for {column top} $tops {
        if {$top < [dict get $levels pmos_bottom] - 1e-6 && $top > [dict get $levels nmos_top] + 1e-6} {
            set x [x $placed $column]
            lappend obstacles [list [expr {$x - $half}] [expr {$x + $half}] $top]
        }
    }
    return $obstacles
}

# A gate contact: cut at x, style across (poly licon.8a past the cut to
# left and right) or along (licon.8a above and below). Returns its poly
# and li1 spans in x.
proc wire::pad_shape {x style gate} {
    set cut $fet::cut
    if {$style eq "across"} {
        set past [relaxed::value licon.8a]
    } else {
        set past [relaxed::value licon.8]
    }
    set poly [list [expr {min($gate, $x - $past)}] [expr {max($gate + $fet::length, $x + $cut + $past)}]]
    set li [list [expr {$x - $fet::li_around}] [expr {$x + $cut + $fet::li_around}]]
    return [list $poly $li]
}

proc wire::apart {a b} {
    lassign $a a1 a2
    lassign $b b1 b2
    return [expr {max($b1 - $a2, $a1 - $b2)}]
}

# Whether a contact fits beside the contacts placed so far.
proc wire::pad_fits {x style index gates obstacles placed width} {
    set gate [lindex $gates $index]
    lassign [pad_shape $x $style $gate] poly li
    set poly_space [relaxed::value poly.2]
    set li_space [relaxed::value li.3]
    set pad_bottom [band_cut_bottom]
    if {[lindex $poly 0] < $frame::edge_poly - 1e-6 || [lindex $poly 1] > $width - $frame::edge_poly + 1e-6} {
        return 0
    }
    if {[lindex $li 0] < $li_space / 2.0 - 1e-6 || [lindex $li 1] > $width - $li_space / 2.0 + 1e-6} {
        return 0
    }
    foreach other $gates position [lsearch -all $gates *] {
        if {$position != $index && [apart $poly [list $other [expr {$other + $fet::length}]]] < $poly_space - 1e-6} {
            return 0
        }
    }
    dict for {other pad} $placed {
        if {$other == $index} {
            continue
        }
        lassign $pad other_x other_style
        lassign [pad_shape $other_x $other_style [lindex $gates $other]] other_poly other_li
        if {[apart $poly $other_poly] < $poly_space - 1e-6 || [apart $li $other_li] < $li_space - 1e-6} {
            return 0
        }
    }
    foreach obstacle $obstacles {
        lassign $obstacle x1 x2 top
        if {$top eq "band"} {
            set needed $li_space
        } else {
            set rise [expr {$pad_bottom - $top}]
            set needed [expr {sqrt(max(0.0, $li_space ** 2 - $rise ** 2))}]
        }
        if {[apart $li [list $x1 $x2]] < $needed - 1e-6} {
            return 0
        }
    }
    return 1
}

# Candidate cut positions of one gate's contact, on the 5 nm grid within
# reach of the gate, nearest the gate's middle first.
proc wire::candidates {gate} {
    set middle [shape::snap [expr {$gate + $fet::length / 2.0 - $fet::cut / 2.0}]]
    set found {}
    for {set step 0} {$step <= 160} {incr step} {
        foreach sign {1 -1} {
            if {$step == 0 && $sign < 0} {
                continue
            }
            lappend found [shape::snap [expr {$middle + $sign * $step * 0.005}]]
        }
    }
    return $found
}

# Place every gate contact. A first pass from the left finds the leftmost
# place of each, so that all fit; a second pass from the right puts each as
# near its gate's middle as the contacts right of it and the leftmost
# places of those left of it allow. Returns {index {x style}} or "".
proc wire::place_pads {gates obstacles width} {
    set leftmost {}
    for {set index 0} {$index < [llength $gates]} {incr index} {
        set best {}
        foreach x [lsort -real [candidates [lindex $gates $index]]] {
            foreach style {across along} {
                if {[pad_fits $x $style $index $gates $obstacles $leftmost $width]} {
                    set best [list $x $style]
                    break
                }
            }
            if {[llength $best]} {
                break
            }
        }
        if {![llength $best]} {
            return {}
        }
        dict set leftmost $index $best
    }
    set pads {}
    for {set index [expr {[llength $gates] - 1}]} {$index >= 0} {incr index -1} {
        set others [dict merge [dict remove $leftmost $index] $pads]
        set least [lindex [dict get $leftmost $index] 0]
        set best {}
        foreach x [candidates [lindex $gates $index]] {
            if {$x < $least - 1e-6} {
                continue
            }
            foreach style {across along} {
                if {[pad_fits $x $style $index $gates $obstacles $others $width]} {
                    set best [list $x $style]
                    break
                }
            }
            if {[llength $best]} {
                break
            }
        }
        if {![llength $best]} {
            return {}
        }
        dict set pads $index $best
    }
    return $pads
}

# nMOS columns: li1 around both licons where no contacted column stands
# within the close distance, else around one licon only (the upper one of a
# VGND column, which runs down into the rail, the lower one of a column
# whose li1 rises), so that neighbours stagger (R18).
proc wire::nmos_columns {name placed tops} {
    variable close
    set levels [levels]
    set half [expr {$fet::cut / 2.0}]
    set wide [expr {$half + $fet::li_around}]
    set lower [dict get $placed lower]
    set cuts [dict get $placed nmos cuts]
    set widened {}
    dict for {column offsets} $cuts {
        set x [x $placed $column]
        set net [lindex $lower [expr {2 * $column}]]
        set bottom [expr {$net eq "VGND" ? 0 : [dict get $levels nmos_bottom]}]
        set crowded 0
        dict for {other -} $cuts {
            if {$other != $column && abs([x $placed $other] - $x) < $close - 1e-6} {
                set crowded 1
            }
        }
        set rises [dict exists $tops $column]
        set low [lindex $offsets 0]
        set high [lindex $offsets end]
        if {!$crowded || (!$rises && $net ne "VGND")} {
            shape::paint li [expr {$x - $wide}] $bottom [expr {$x + $wide}] [dict get $levels nmos_top]
            dict set widened $column {low high}
        } elseif {$net eq "VGND"} {
            shape::paint li [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$high + $fet::cut}]
            shape::paint li [expr {$x - $wide}] $high [expr {$x + $wide}] [expr {$high + $fet::cut}]
            dict set widened $column high
        } else {
            shape::paint li [expr {$x - $wide}] $bottom [expr {$x + $wide}] [expr {$low + $fet::cut}]
            dict set widened $column low
        }
        if {$rises} {
            shape::paint li [expr {$x - $half}] $bottom [expr {$x + $half}] [dict get $tops $column]
        }
    }
    dict for {column sides} $widened {
        dict for {other other_sides} $widened {
            if {$other > $column && abs([x $placed $other] - [x $placed $column]) < $close - 1e-6} {
                foreach side $sides {
                    if {$side in $other_sides} {
                        error "cell $name: nMOS columns $column and $other stand [format %.3f [expr {abs([x $placed $other] - [x $placed $column])}]] um apart and both need li1 around their $side licon, which leaves less than li.3 between them (R18)"
                    }
                }
            }
        }
    }
}

# pMOS columns: li1 past the end cuts; VVDD columns rise to the header.
proc wire::pmos_columns {placed header} {
    set half [expr {$fet::cut / 2.0}]
    set upper [dict get $placed upper]
    dict for {column offsets} [dict get $placed pmos cuts] {
        set x [x $placed $column]
        set net [lindex $upper [expr {2 * $column}]]
        set bottom [expr {[lindex $offsets 0] - $fet::li_around}]
        set top [expr {[lindex $offsets end] + $fet::cut + $fet::li_around}]
        if {$net eq "VVDD"} {
            set aligned [lsearch -real -exact [lmap drain [dict get $header drains] {shape::snap $drain}] [shape::snap $x]]
            if {$aligned < 0} {
                error "wire: the VVDD column at x [format %.3f $x] meets no header drain; sideways VVDD wiring is not built"
            }
            set top [dict get $header vvdd_top]
        }
        shape::paint li [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    }
}

# Trunks through the band and their bars; returns the pin box of each net.
proc wire::trunks {placed plan} {
    set levels [levels]
    set half [expr {$fet::cut / 2.0}]
    set wide [expr {$half + $fet::li_around}]
    set pad_bottom [dict get $levels pad_bottom]
    set pins {}
    foreach trunk [dict get $plan trunks] {
        lassign $trunk net kind p q
        set xp [x $placed $p]
        set xq [x $placed $q]
        switch $kind {
            down {
                set top [dict get $levels nmos_top]
                set bar [expr {$top - $fet::cut}]
                shape::paint li [expr {$xp - $half}] $bar [expr {$xp + $half}] [dict get $levels pmos_bottom]
                shape::paint li [expr {min($xp - $half, $xq - $wide)}] $bar [expr {max($xp + $half, $xq + $wide)}] $top
                set x $xp
            }
            up {
                set bottom [dict get $levels pmos_bottom]
                shape::paint li [expr {min($xp, $xq) - $half}] $bottom [expr {max($xp, $xq) + $half}] [expr {$bottom + $fet::cut}]
                set x $xq
            }
            straight {
                set x $xq
            }
        }
        dict set pins $net [list [expr {$x - $half}] $pad_bottom [expr {$x + $half}] [expr {$pad_bottom + $fet::cut}]]
    }
    return $pins
}

# met1 bridges and crossings with their mcons; returns the pin box on the
# landing li1 of each net that crosses in met1.
proc wire::metal {name placed plan raised} {
    set levels [levels]
    set tile [via::kind mcon tile]
    set around [expr {[relaxed::value m1.4] + $tile / 2.0}]
    set bottom [dict get $levels metal_bottom]
    lassign [dict get $levels pmos_metal] pmos_low pmos_high
    set shapes {}
    set pins {}
    set landed {}
    foreach bridge [dict get $plan bridges] {
        lassign $bridge net kind columns
        set xs [lmap column $columns {x $placed $column}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $around}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $around}]
        if {$kind eq "pmos"} {
            lappend shapes $net [list $x1 $pmos_low $x2 $pmos_high]
            foreach column $columns {
                lappend landed [list $net pmos $column]
            }
        } else {
            lappend shapes $net [list $x1 $bottom $x2 [dict get $levels single_top]]
            foreach column $columns {
                lappend landed [list $net nmos $column]
            }
        }
    }
    foreach crossing [dict get $plan crossings] {
        lassign $crossing net p q
        set xp [x $placed $p]
        set xq [x $placed $q]
        lappend shapes $net [list [expr {min($xp, $xq) - $around}] $bottom [expr {max($xp, $xq) + $around}] [dict get $levels single_top]]
        lappend shapes $net [list [expr {$xp - $around}] $bottom [expr {$xp + $around}] $pmos_high]
        lappend landed [list $net pmos $p] [list $net nmos $q]
    }
    foreach landing [lsort -unique $landed] {
        lassign $landing net kind column
        set x [x $placed $column]
        if {$kind eq "pmos"} {
            set cuts [dict get $levels pmos_cuts]
        } elseif {$column in $raised} {
            set cuts [dict get $levels nmos_cuts]
            lappend shapes $net [list [expr {$x - $around}] $bottom [expr {$x + $around}] [dict get $levels rise_metal_top]]
        } else {
            set cuts [lrange [dict get $levels nmos_cuts] 0 0]
        }
        foreach y $cuts {
            shape::paint mcon [expr {$x - $tile / 2.0}] $y [expr {$x + $tile / 2.0}] [expr {$y + $tile}]
        }
        if {$kind eq "nmos"} {
            set y [lindex $cuts end]
            dict set pins $net [list [expr {$x - $tile / 2.0}] $y [expr {$x + $tile / 2.0}] [expr {$y + $tile}]]
        }
    }
    set space [relaxed::value m1.2]
    foreach {net box} $shapes {
        lassign $box x1 y1 x2 y2
        if {$y1 < $bottom - 1e-6 || $y2 > [dict get $levels metal_top] + 1e-6} {
            error "cell $name: met1 of $net reaches within m1.2 of a rail"
        }
        foreach {other other_box} $shapes {
            if {$other eq $net} {
                continue
            }
            lassign $other_box u1 v1 u2 v2
            set dx [expr {max(0.0, max($u1 - $x2, $x1 - $u2))}]
            set dy [expr {max(0.0, max($v1 - $y2, $y1 - $v2))}]
            if {hypot($dx, $dy) < $space - 1e-6} {
                error "cell $name: met1 of $net and $other stand [format %.3f [expr {hypot($dx, $dy)}]] um apart, under m1.2"
            }
        }
        shape::fill metal1 $box
    }
    return $pins
}

proc wire::logic {name placed header} {
    set plan [plan $placed]
    set gates [dict get $placed gates]
    set width [dict get $placed width]

    # Raise each nMOS landing where the gate contacts still fit
    set raised {}
    set pads [place_pads $gates [band_obstacles $placed $plan [rising $placed $plan $raised]] $width]
    if {![llength $pads]} {
        error "cell $name: the gate contacts do not fit in the band beside the trunks"
    }
    foreach column [landings $plan] {
        set trial [concat $raised $column]
        set tried [place_pads $gates [band_obstacles $placed $plan [rising $placed $plan $trial]] $width]
        if {[llength $tried]} {
            set raised $trial
            set pads $tried
        }
    }
    set tops [rising $placed $plan $raised]

    nmos_columns $name $placed $tops
    pmos_columns $placed $header
    set pins [trunks $placed $plan]
    set pins [dict merge [metal $name $placed $plan $raised] $pins]

    # Gate contacts
    set bottom [band_cut_bottom]
    set upper [dict get $placed upper]
    dict for {index pad} $pads {
        lassign $pad x style
        set gate [lindex $gates $index]
        lassign [pad_shape $x $style $gate] poly
        set cut $fet::cut
        if {$style eq "across"} {
            set y1 [expr {$bottom - [relaxed::value licon.8]}]
            set y2 [expr {$bottom + $cut + [relaxed::value licon.8]}]
        } else {
            set y1 [expr {$bottom - [relaxed::value licon.8a]}]
            set y2 [expr {$bottom + $cut + [relaxed::value licon.8a]}]
        }
        shape::paint poly [lindex $poly 0] $y1 [lindex $poly 1] $y2
        shape::paint polycont $x $bottom [expr {$x + $cut}] [expr {$bottom + $cut}]
        set li [list [expr {$x - $fet::li_around}] $bottom [expr {$x + $cut + $fet::li_around}] [expr {$bottom + $cut}]]
        shape::fill li $li
        dict set pins [lindex $upper [expr {2 * $index + 1}]] $li
    }
    return [dict create pins $pins raised $raised plan $plan]
}
