# Wiring of the logic rows: li1 on the contacted columns, gate contacts in
# the band, VVDD up to the header drains, each net that stands in both rows
# on an li1 trunk through the band, and met1 where li1 cannot pass.

namespace eval wire {
    # Two contacted nMOS columns closer than this cannot both carry li1 around
    # the same licon on both sides (li.5) and keep li.3 between them (R18).
    variable close 0.53
    # Magic writes NPC 0.1 around a poly licon, and hd's NPC reaches its
    # side edges, so a poly licon keeps the kit's npc.2 (0.27) and that 0.1
    # from our side edges. The first aoi21 with B1's contact 0.24 from the
    # edge failed abutment with npc.2.
    variable npc_edge 0.37
    # The kit's li.1, the least width of li1, which the relaxed table
    # leaves at the kit's value
    variable li_width 0.17
    # Why the last arrangement failed
    variable failure {}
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
            set from [expr {min($p, $q) + 1}]
            set to [expr {max($p, $q)}]
            if {![dict exists $nmos_cuts $p] && [free $nmos_cuts $from $to]} {
                set found [list $net down $p $q]
                break
            }
            if {![dict exists $pmos_cuts $q] && [free $pmos_cuts $from $to]} {
                set found [list $net up $p $q]
                break
            }
        }
        if {[llength $found]} {
            lappend trunks $found
        } else {
            lassign [lindex [lsort -integer -index 0 $pairs] 0] - p q
            lappend crossings [list $net $p $q [x $placed $p]]
        }
    }
    return [dict create trunks $trunks crossings $crossings bridges $bridges]
}

# Whether the columns from FROM up to TO, TO left out, carry no licons.
proc wire::free {cuts from to} {
    for {set column $from} {$column < $to} {incr column} {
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

# What the band's gate contacts must keep clear of: {x1 x2 top}, with top
# the highest y of li1 that rises into the band, "band" for an li1 trunk
# that crosses it, or "metal" for met1 that crosses it or reaches into it.
proc wire::band_obstacles {placed plan tops {raised {}}} {
    set half [expr {$fet::cut / 2.0}]
    set around [expr {[relaxed::value m1.4] + [via::kind mcon tile] / 2.0}]
    set levels [levels]
    set obstacles {}
    foreach crossing [dict get $plan crossings] {
        lassign $crossing net p q lane
        lappend obstacles [list [expr {$lane - $around}] [expr {$lane + $around}] metal]
    }
    foreach column $raised {
        set x [x $placed $column]
        lappend obstacles [list [expr {$x - $around}] [expr {$x + $around}] metal]
    }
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

# The poly and li1 spans in x of a gate contact of count licons from x in
# the band, drawn as fet::poly_contact draws it.
proc wire::pad_shape {x style gate {count 1}} {
    lassign [fet::poly_contact_shape $x [band_cut_bottom] $count $gate [expr {$gate + $fet::length}] $style] poly li
    return [list [lmap index {0 2} {lindex $poly $index}] [lmap index {0 2} {lindex $li $index}]]
}

proc wire::apart {a b} {
    lassign $a a1 a2
    lassign $b b1 b2
    return [expr {max($b1 - $a2, $a1 - $b2)}]
}

# Whether a contact fits beside the contacts placed so far.
proc wire::pad_fits {x style index gates obstacles placed width {count 1}} {
    variable npc_edge
    set gate [lindex $gates $index]
    lassign [pad_shape $x $style $gate $count] poly li
    set poly_space [relaxed::value poly.2]
    set li_space [relaxed::value li.3]
    set pad_bottom [band_cut_bottom]
    if {[lindex $poly 0] < $frame::edge_poly - 1e-6 || [lindex $poly 1] > $width - $frame::edge_poly + 1e-6} {
        return 0
    }
    if {[lindex $li 0] < $li_space / 2.0 - 1e-6 || [lindex $li 1] > $width - $li_space / 2.0 + 1e-6} {
        return 0
    }
    if {$x < $npc_edge - 1e-6 || $x + [fet::contact_span $count] > $width - $npc_edge + 1e-6} {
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
        lassign [concat $pad 1] other_x other_style other_count
        lassign [pad_shape $other_x $other_style [lindex $gates $other] $other_count] other_poly other_li
        if {[apart $poly $other_poly] < $poly_space - 1e-6 || [apart $li $other_li] < $li_space - 1e-6} {
            return 0
        }
    }
    # A router reaches the contact through an mcon anywhere on its li1, so
    # met1 of the via there keeps the kit's m1.2 from met1 in the band. The
    # first block, which allowed one place at one end, failed global routing
    # with no access point on B1 of pg_aoi21_1.
    set access [list [expr {[lindex $li 0] - [relaxed::value m1.4]}] [expr {[lindex $li 1] + [relaxed::value m1.4]}]]
    foreach obstacle $obstacles {
        lassign $obstacle x1 x2 top
        switch -- $top {
            metal {
                set span $access
                set needed [relaxed::kit m1.2]
            }
            band {
                set span $li
                set needed $li_space
            }
            default {
                set span $li
                set rise [expr {$pad_bottom - $top}]
                set needed [expr {sqrt(max(0.0, $li_space ** 2 - $rise ** 2))}]
            }
        }
        if {[apart $span [list $x1 $x2]] < $needed - 1e-6} {
            return 0
        }
    }
    return 1
}

# Candidate positions of the first cut of one gate's contact, on the 5 nm
# grid within reach of the gate, nearest the gate's middle first.
proc wire::candidates {gate {count 1}} {
    set middle [shape::snap [expr {$gate + $fet::length / 2.0 - [fet::contact_span $count] / 2.0}]]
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

# The first of POSITIONS at which gate INDEX's contact fits beside the
# contacts PLACED, in either style: {x style count}, or "".
proc wire::first_fit {positions index count gates obstacles placed width} {
    foreach x $positions {
        foreach style {across along} {
            if {[pad_fits $x $style $index $gates $obstacles $placed $width $count]} {
                return [list $x $style $count]
            }
        }
    }
    return {}
}

# Place every gate contact, each with the licons that COUNTS gives it (one
# where it gives none). A first pass from the left finds the leftmost place
# of each, so that all fit; a second pass from the right puts each as near
# its gate's middle as the contacts right of it and the leftmost places of
# those left of it allow. Returns {index {x style count}} or "".
proc wire::place_pads {gates obstacles width {counts {}}} {
    set leftmost {}
    for {set index 0} {$index < [llength $gates]} {incr index} {
        set count [expr {[dict exists $counts $index] ? [dict get $counts $index] : 1}]
        set positions [lsort -real [candidates [lindex $gates $index] $count]]
        set best [first_fit $positions $index $count $gates $obstacles $leftmost $width]
        if {![llength $best]} {
            return {}
        }
        dict set leftmost $index $best
    }
    set pads {}
    for {set index [expr {[llength $gates] - 1}]} {$index >= 0} {incr index -1} {
        set count [expr {[dict exists $counts $index] ? [dict get $counts $index] : 1}]
        set least [lindex [dict get $leftmost $index] 0]
        set positions [lmap x [candidates [lindex $gates $index] $count] {
            if {$x < $least - 1e-6} continue
            set x
        }]
        set others [dict merge [dict remove $leftmost $index] $pads]
        set best [first_fit $positions $index $count $gates $obstacles $others $width]
        if {![llength $best]} {
            return {}
        }
        dict set pads $index $best
    }
    return $pads
}

# The licons of each contacted nMOS column that li1 surrounds on both
# sides: both where no contacted column stands within the close distance,
# else one only (the upper one of a VGND column, which runs down into the
# rail, the lower one of a column whose li1 rises), so that neighbours
# stagger (R18). Returns {widened conflict}, conflict "" or its reason.
proc wire::widenings {placed tops} {
    variable close
    set lower [dict get $placed lower]
    set cuts [dict get $placed nmos cuts]
    set widened {}
    dict for {column -} $cuts {
        set net [lindex $lower [expr {2 * $column}]]
        set crowded 0
        dict for {other -} $cuts {
            if {$other != $column && abs([x $placed $other] - [x $placed $column]) < $close - 1e-6} {
                set crowded 1
            }
        }
        if {!$crowded || (![dict exists $tops $column] && $net ne "VGND")} {
            dict set widened $column {low high}
        } elseif {$net eq "VGND"} {
            dict set widened $column high
        } else {
            dict set widened $column low
        }
    }
    dict for {column sides} $widened {
        dict for {other other_sides} $widened {
            set apart [expr {abs([x $placed $other] - [x $placed $column])}]
            if {$other > $column && $apart < $close - 1e-6} {
                foreach side $sides {
                    if {$side in $other_sides} {
                        return [list $widened "nMOS columns $column and $other stand [format %.3f $apart] um apart and both need li1 around their $side licon, which leaves less than li.3 between them (R18)"]
                    }
                }
            }
        }
    }
    return [list $widened {}]
}

# li1 of the contacted nMOS columns as {net box ...}, with the li1 that
# pcells/fet.tcl draws over each column's licons.
proc wire::nmos_column_shapes {name placed tops} {
    set levels [levels]
    set half [expr {$fet::cut / 2.0}]
    set wide [expr {$half + $fet::li_around}]
    set lower [dict get $placed lower]
    lassign [widenings $placed $tops] widened conflict
    if {$conflict ne ""} {
        error "cell $name: $conflict"
    }
    set shapes {}
    dict for {column offsets} [dict get $placed nmos cuts] {
        set x [x $placed $column]
        set net [lindex $lower [expr {2 * $column}]]
        set bottom [expr {$net eq "VGND" ? 0 : [dict get $levels nmos_bottom]}]
        set low [lindex $offsets 0]
        set high [lindex $offsets end]
        lappend shapes $net [list [expr {$x - $half}] $low [expr {$x + $half}] [expr {$high + $fet::cut}]]
        switch [dict get $widened $column] {
            {low high} {
                lappend shapes $net [list [expr {$x - $wide}] $bottom [expr {$x + $wide}] [dict get $levels nmos_top]]
            }
            high {
                lappend shapes $net [list [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$high + $fet::cut}]]
                lappend shapes $net [list [expr {$x - $wide}] $high [expr {$x + $wide}] [expr {$high + $fet::cut}]]
            }
            low {
                lappend shapes $net [list [expr {$x - $wide}] $bottom [expr {$x + $wide}] [expr {$low + $fet::cut}]]
            }
        }
        if {[dict exists $tops $column]} {
            lappend shapes $net [list [expr {$x - $half}] $bottom [expr {$x + $half}] [dict get $tops $column]]
        }
    }
    return $shapes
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

# Trunks through the band and their bars: {shapes {net box ...} pins},
# with the pin box of each net.
proc wire::trunk_shapes {placed plan} {
    set levels [levels]
    set half [expr {$fet::cut / 2.0}]
    set wide [expr {$half + $fet::li_around}]
    set pad_bottom [dict get $levels pad_bottom]
    set shapes {}
    set pins {}
    foreach trunk [dict get $plan trunks] {
        lassign $trunk net kind p q
        set xp [x $placed $p]
        set xq [x $placed $q]
        switch $kind {
            down {
                set top [dict get $levels nmos_top]
                set bar [expr {$top - $fet::cut}]
                lappend shapes $net [list [expr {$xp - $half}] $bar [expr {$xp + $half}] [dict get $levels pmos_bottom]]
                lappend shapes $net [list [expr {min($xp - $half, $xq - $wide)}] $bar [expr {max($xp + $half, $xq + $wide)}] $top]
                set x $xp
            }
            up {
                set bottom [dict get $levels pmos_bottom]
                lappend shapes $net [list [expr {min($xp, $xq) - $half}] $bottom [expr {max($xp, $xq) + $half}] [expr {$bottom + $fet::cut}]]
                set x $xq
            }
            straight {
                set x $xq
            }
        }
        dict set pins $net [list [expr {$x - $half}] $pad_bottom [expr {$x + $half}] [expr {$pad_bottom + $fet::cut}]]
    }
    return [dict create shapes $shapes pins $pins]
}

# met1 of the bridges and crossings and their mcons, before anything is
# drawn. Returns a dict: shapes {net box ...}, cuts (mcon boxes), pins (the
# pin box on the landing li1 of each net that crosses in met1) and
# conflict, "" or the reason the met1 breaks m1.2.
proc wire::metal_shapes {placed plan raised} {
    set levels [levels]
    set tile [via::kind mcon tile]
    set around [expr {[relaxed::value m1.4] + $tile / 2.0}]
    set bottom [dict get $levels metal_bottom]
    lassign [dict get $levels pmos_metal] pmos_low pmos_high
    set shapes {}
    set cuts {}
    set pins {}
    set landed {}
    foreach bridge [dict get $plan bridges] {
        lassign $bridge net kind columns
        set xs [lmap column $columns {x $placed $column}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $around}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $around}]
        if {$kind eq "pmos"} {
            lappend shapes $net [list $x1 $pmos_low $x2 $pmos_high]
        } else {
            lappend shapes $net [list $x1 $bottom $x2 [dict get $levels single_top]]
        }
        foreach column $columns {
            lappend landed [list $net $kind $column]
        }
    }
    foreach crossing [dict get $plan crossings] {
        lassign $crossing net p q lane
        set xp [x $placed $p]
        set xq [x $placed $q]
        lappend shapes $net [list [expr {min($lane, $xq) - $around}] $bottom [expr {max($lane, $xq) + $around}] [dict get $levels single_top]]
        lappend shapes $net [list [expr {$lane - $around}] $bottom [expr {$lane + $around}] $pmos_high]
        lappend shapes $net [list [expr {min($lane, $xp) - $around}] $pmos_low [expr {max($lane, $xp) + $around}] $pmos_high]
        lappend landed [list $net pmos $p] [list $net nmos $q]
    }
    foreach landing [lsort -unique $landed] {
        lassign $landing net kind column
        set x [x $placed $column]
        if {$kind eq "pmos"} {
            set heights [dict get $levels pmos_cuts]
        } elseif {$column in $raised} {
            set heights [dict get $levels nmos_cuts]
            lappend shapes $net [list [expr {$x - $around}] $bottom [expr {$x + $around}] [dict get $levels rise_metal_top]]
        } else {
            set heights [lrange [dict get $levels nmos_cuts] 0 0]
        }
        foreach y $heights {
            lappend cuts [list [expr {$x - $tile / 2.0}] $y [expr {$x + $tile / 2.0}] [expr {$y + $tile}]]
        }
        if {$kind eq "nmos"} {
            set y [lindex $heights end]
            dict set pins $net [list [expr {$x - $tile / 2.0}] $y [expr {$x + $tile / 2.0}] [expr {$y + $tile}]]
        }
    }
    set space [relaxed::value m1.2]
    set conflict {}
    foreach {net box} $shapes {
        lassign $box x1 y1 x2 y2
        if {$y1 < $bottom - 1e-6 || $y2 > [dict get $levels metal_top] + 1e-6} {
            set conflict "met1 of $net reaches within m1.2 of a rail"
        }
        foreach {other other_box} $shapes {
            if {$other eq $net} {
                continue
            }
            set apart [distance $box $other_box]
            if {$apart < $space - 1e-6} {
                set conflict "met1 of $net and $other stand [format %.3f $apart] um apart, under m1.2"
            }
        }
    }
    return [dict create shapes $shapes cuts $cuts pins $pins conflict $conflict]
}

proc wire::metal {name placed plan raised} {
    set metal [metal_shapes $placed $plan $raised]
    if {[dict get $metal conflict] ne ""} {
        error "cell $name: [dict get $metal conflict]"
    }
    foreach box [dict get $metal cuts] {
        shape::fill mcon $box
    }
    foreach {net box} [dict get $metal shapes] {
        shape::fill metal1 $box
    }
    return [dict get $metal pins]
}

# The plan, the raised nMOS landings and the gate contacts, or "" where
# the contacts do not fit. Each nMOS landing is raised where they still fit.
proc wire::arrange {placed} {
    foreach lane [lanes $placed] {
        set plan [plan $placed]
        dict set plan crossings [lmap crossing [dict get $plan crossings] {lreplace $crossing 3 3 $lane}]
        set arranged [arrange_plan $placed $plan]
        if {[llength $arranged] || ![llength [dict get $plan crossings]]} {
            return $arranged
        }
    }
    return {}
}

# Lanes for the vertical met1 of a crossing: over its pMOS landing, else
# along the side edge nearer to it, else along the other.
proc wire::lanes {placed} {
    set plan [plan $placed]
    if {![llength [dict get $plan crossings]]} {
        return {{}}
    }
    set width [dict get $placed width]
    set around [expr {[relaxed::value m1.4] + [via::kind mcon tile] / 2.0}]
    set margin [expr {[relaxed::value m1.2] / 2.0 + $around}]
    set over [lindex [dict get $plan crossings] 0 3]
    set sides [list $margin [expr {$width - $margin}]]
    if {$over > $width / 2.0} {
        set sides [lreverse $sides]
    }
    return [concat [list $over] $sides]
}

proc wire::arrange_plan {placed plan} {
    variable failure
    set gates [dict get $placed gates]
    set width [dict get $placed width]
    set raised {}
    set pads [place_pads $gates [band_obstacles $placed $plan [rising $placed $plan $raised]] $width]
    if {![llength $pads]} {
        set failure "the gate contacts do not fit in the band"
        return {}
    }
    foreach column [landings $plan] {
        set trial [concat $raised $column]
        set tried [place_pads $gates [band_obstacles $placed $plan [rising $placed $plan $trial] $trial] $width]
        if {[llength $tried]} {
            set raised $trial
            set pads $tried
        }
    }
    set conflict [lindex [widenings $placed [rising $placed $plan $raised]] 1]
    if {$conflict eq ""} {
        set conflict [dict get [metal_shapes $placed $plan $raised] conflict]
    }
    if {$conflict ne ""} {
        set failure $conflict
        return {}
    }

    # A second licon on each gate contact where all still fit
    set obstacles [band_obstacles $placed $plan [rising $placed $plan $raised] $raised]
    set counts {}
    for {set index 0} {$index < [llength $gates]} {incr index} {
        set trial [dict replace $counts $index 2]
        set tried [place_pads $gates $obstacles $width $trial]
        if {[llength $tried]} {
            set counts $trial
            set pads $tried
        }
    }
    return [dict create plan $plan raised $raised pads $pads]
}

proc wire::logic {name placed header} {
    set arranged [arrange $placed]
    if {![llength $arranged]} {
        error "cell $name: $wire::failure"
    }
    dict with arranged {}
    set gates [dict get $placed gates]
    set shapes [li_shapes $name $placed $arranged]

    foreach {net box} [concat [dict get $shapes columns] [dict get $shapes trunks]] {
        shape::fill li $box
    }
    pmos_columns $placed $header
    set pins [dict merge [metal $name $placed $plan $raised] [dict get $shapes pins]]

    # Gate contacts
    dict for {index pad} $pads {
        lassign $pad x style count
        set gate [lindex $gates $index]
        fet::poly_contact $x [band_cut_bottom] $count $gate [expr {$gate + $fet::length}] $style
    }
    foreach {net li} [dict get $shapes pads] {
        dict set pins $net $li
    }

    # Second mcons beside single ones
    set second [second_cuts $placed $plan $raised [dict get $shapes all] [dict get $shapes pads]]
    foreach box [dict get $second cuts] {
        shape::fill mcon $box
    }
    foreach {net box} [dict get $second li] {
        shape::fill li $box
    }
    foreach {net box} [dict get $second metal] {
        shape::fill metal1 $box
    }
    return [dict create pins $pins raised $raised plan $plan]
}

# li1 of the logic rows' lower half as {net box ...}, before it is drawn:
# columns, trunks and pads (the gate contacts' li1), their pins, and all
# of them with the VGND rail.
proc wire::li_shapes {name placed arranged} {
    dict with arranged {}
    set gates [dict get $placed gates]
    set upper [dict get $placed upper]
    set columns [nmos_column_shapes $name $placed [rising $placed $plan $raised]]
    set trunks [trunk_shapes $placed $plan]
    set contacts {}
    dict for {index pad} $pads {
        lassign $pad x style count
        set gate [lindex $gates $index]
        lassign [fet::poly_contact_shape $x [band_cut_bottom] $count $gate [expr {$gate + $fet::length}] $style] - li
        lappend contacts [lindex $upper [expr {2 * $index + 1}]] $li
    }
    set rail [list VGND [list 0 [expr {-$frame::li_rail / 2.0}] [dict get $placed width] [expr {$frame::li_rail / 2.0}]]]
    return [dict create columns $columns trunks [dict get $trunks shapes] pins [dict get $trunks pins] \
        pads $contacts all [concat $columns [dict get $trunks shapes] $contacts $rail]]
}

# Least distance between two boxes {x1 y1 x2 y2}, 0 where they touch.
proc wire::distance {first second} {
    lassign $first x1 y1 x2 y2
    lassign $second u1 v1 u2 v2
    set dx [expr {max(0.0, max($u1 - $x2, $x1 - $u2))}]
    set dy [expr {max(0.0, max($v1 - $y2, $y1 - $v2))}]
    return [expr {hypot($dx, $dy)}]
}

# Whether BOX of NET keeps SPACE from every box of SHAPES {net box ...}
# that is not its own, and from every box of its own net that it does not
# touch, unless a box of its net, in SHAPES or in ALSO, fills the gap
# between the two. A gap left open would be a notch.
proc wire::clear {net box shapes space {also {}}} {
    set own {}
    foreach {other other_box} $shapes {
        if {$other eq $net} {
            lappend own $other_box
        }
    }
    lappend own {*}$also
    foreach {other other_box} $shapes {
        set apart [distance $box $other_box]
        if {$apart >= $space - 1e-6 || ($other eq $net && $apart < 1e-6)} {
            continue
        }
        if {$other ne $net} {
            return 0
        }
        set gap [gap $box $other_box]
        set filled 0
        foreach cover $own {
            lassign $cover u1 v1 u2 v2
            lassign $gap x1 y1 x2 y2
            if {$u1 <= $x1 + 1e-6 && $v1 <= $y1 + 1e-6 && $u2 >= $x2 - 1e-6 && $v2 >= $y2 - 1e-6} {
                set filled 1
                break
            }
        }
        if {!$filled} {
            return 0
        }
    }
    return 1
}

# The box between two boxes that do not touch: across the gap where they
# are apart, over their common span where they overlap.
proc wire::gap {first second} {
    set box {}
    foreach low {0 1} {
        set high [expr {$low + 2}]
        set a1 [lindex $first $low]
        set a2 [lindex $first $high]
        set b1 [lindex $second $low]
        set b2 [lindex $second $high]
        if {$a2 <= $b1} {
            lappend box $a2 $b1
        } elseif {$b2 <= $a1} {
            lappend box $b2 $a1
        } else {
            lappend box [expr {max($a1, $b1)}] [expr {min($a2, $b2)}]
        }
    }
    lassign $box x1 x2 y1 y2
    return [list $x1 $y1 $x2 $y2]
}

# A second mcon for each nMOS landing that takes one, at the nearest place
# on the 5 nm grid beside or above it that li1 and met1 can reach with our
# spacings: li1 as a bar at the new cut's height from the column, met1 as
# the landing's met1 widened to the new cut and a column over it. The met1
# keeps the kit's m1.2 from a router's mcon anywhere on a gate contact's
# li1, as the contacts' placement does (R23). Returns a dict of cuts
# (boxes), li and metal ({net box ...}).
proc wire::second_cuts {placed plan raised li_shapes pad_shapes} {
    set levels [levels]
    set width [dict get $placed width]
    set tile [via::kind mcon tile]
    set enclosure [relaxed::value m1.4]
    set around [expr {$enclosure + $tile / 2.0}]
    set half [expr {$fet::cut / 2.0}]
    set li_space [relaxed::value li.3]
    set li_width $wire::li_width
    set metal_space [relaxed::value m1.2]
    set cut_space [relaxed::value ct.2]
    set bottom [dict get $levels metal_bottom]
    set single_top [dict get $levels single_top]
    set low_cut [lindex [dict get $levels nmos_cuts] 0]
    set reach [expr {[dict get $levels pmos_bottom] - $li_space}]
    set metal [metal_shapes $placed $plan $raised]
    set metal_shapes [dict get $metal shapes]
    set cuts [dict get $metal cuts]
    set access {}
    foreach {net li} $pad_shapes {
        lassign $li x1 y1 x2 y2
        lappend access $net [list [expr {$x1 - $enclosure}] [expr {$y1 - $enclosure}] \
            [expr {$x2 + $enclosure}] [expr {$y2 + $enclosure}]]
    }
    set lower [dict get $placed lower]
    set added [dict create cuts {} li {} metal {}]
    foreach column [landings $plan] {
        if {$column in $raised} {
            continue
        }
        set x [x $placed $column]
        set net [lindex $lower [expr {2 * $column}]]
        set first [list [expr {$x - $tile / 2.0}] $low_cut [expr {$x + $tile / 2.0}] [expr {$low_cut + $tile}]]
        set own {}
        foreach {other box} $li_shapes {
            if {$other eq $net && [distance $box [list [expr {$x - $half}] $low_cut [expr {$x + $half}] $low_cut]] < 1e-6} {
                lappend own $box
            }
        }
        set places {}
        for {set step_x -120} {$step_x <= 120} {incr step_x} {
            for {set step_y 0} {$step_y <= 120} {incr step_y} {
                set dx [expr {$step_x * 0.005}]
                set dy [expr {$step_y * 0.005}]
                lappend places [list [expr {hypot($dx, $dy)}] $dx $dy]
            }
        }
        foreach place [lsort -real -index 0 $places] {
            lassign $place - dx dy
            lassign $first x1 y1 x2 y2
            set cut [lmap value [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {shape::snap $value}]
            lassign $cut c1 c2 c3 c4
            if {$c4 > $reach + 1e-6} {
                continue
            }
            if {![clear - $cut [concat {*}[lmap box $cuts {list + $box}]] $cut_space]} {
                continue
            }
            # The bar runs from the cut to the column's li1 at its height
            set beside [lmap box $own {
                if {[lindex $box 1] >= $c4 - 1e-6 || [lindex $box 3] <= $c2 + 1e-6} continue
                set box
            }]
            if {![llength $beside]} {
                continue
            }
            set left [tcl::mathfunc::min {*}[lmap box $beside {lindex $box 0}]]
            set right [tcl::mathfunc::max {*}[lmap box $beside {lindex $box 2}]]
            set bar [list [expr {min($c1, $right)}] $c2 [expr {max($c3, $left)}] $c4]
            # A bar that meets the column's side over less than li.1 leaves
            # a neck that narrow between the two corners, so it runs on
            # along the side to make the join li.1 long.
            if {$c1 > $right - 1e-6 || $c3 < $left + 1e-6} {
                set edge [expr {$c1 > $right - 1e-6 ? $right : $left}]
                set index [expr {$c1 > $right - 1e-6 ? 2 : 0}]
                set joined 0
                foreach box $beside {
                    if {abs([lindex $box $index] - $edge) < 1e-6} {
                        set joined [expr {max($joined, min($c4, [lindex $box 3]) - max($c2, [lindex $box 1]))}]
                        set side $box
                    }
                }
                if {$joined < $li_width - 1e-6} {
                    lassign $side - bottom_of_side - top_of_side
                    if {$top_of_side - $bottom_of_side < $li_width - 1e-6} {
                        continue
                    }
                    if {$top_of_side < $c4} {
                        lset bar 1 [expr {$top_of_side - $li_width}]
                    } else {
                        lset bar 3 [expr {$bottom_of_side + $li_width}]
                    }
                }
            }
            if {[lindex $bar 0] < $li_space / 2.0 - 1e-6 || [lindex $bar 2] > $width - $li_space / 2.0 + 1e-6} {
                continue
            }
            if {![clear $net $bar $li_shapes $li_space]} {
                continue
            }
            set widened [list [expr {min($c1, $x - $tile / 2.0) - $enclosure}] $bottom \
                [expr {max($c3, $x + $tile / 2.0) + $enclosure}] $single_top]
            set over [list [expr {$c1 - $enclosure}] $bottom [expr {$c3 + $enclosure}] [expr {max($single_top, $c4 + $enclosure)}]]
            set fits 1
            foreach box [list $widened $over] {
                lassign $box m1 - m3 m4
                if {$m1 < $metal_space / 2.0 - 1e-6 || $m3 > $width - $metal_space / 2.0 + 1e-6
                        || $m4 > [dict get $levels metal_top] + 1e-6
                        || ![clear $net $box $metal_shapes $metal_space [list $widened $over]]
                        || ![clear $net $box $access [relaxed::kit m1.2]]} {
                    set fits 0
                }
            }
            if {!$fits} {
                continue
            }
            lappend cuts $cut
            lappend li_shapes $net $bar
            lappend metal_shapes $net $widened $net $over
            dict lappend added cuts $cut
            dict lappend added li $net $bar
            dict lappend added metal $net $widened $net $over
            break
        }
    }
    return $added
}
