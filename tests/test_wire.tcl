# These tests run under tclsh and call only procs that paint nothing,
# since shapes.tcl calls Magic to paint.
foreach source {rules/relaxed.tcl pcells/shapes.tcl pcells/fet.tcl pcells/via.tcl
        pcells/header.tcl assembly/frame.tcl assembly/place.tcl assembly/wire.tcl} {
    source [file join $root $source]
}

namespace eval wire_test {
    # Licon offsets of a W 0.65 nMOS and a W 1.0 pMOS column
    variable nmos_offsets {0.315 0.675}
    variable pmos_offsets {1.58 1.94}
}

# A placed cell as place::logic returns it, with licons in the columns
# listed for each row. The four cells below take their columns and gates
# from the layouts that place::logic builds, all four centred.
proc wire_test::placed {upper lower pmos_columns nmos_columns columns gates width} {
    variable nmos_offsets
    variable pmos_offsets
    set pmos_cuts {}
    foreach column $pmos_columns {
        dict set pmos_cuts $column $pmos_offsets
    }
    set nmos_cuts {}
    foreach column $nmos_columns {
        dict set nmos_cuts $column $nmos_offsets
    }
    return [dict create width $width columns $columns gates $gates \
        upper $upper lower $lower \
        pmos [dict create cuts $pmos_cuts] nmos [dict create cuts $nmos_cuts]]
}

proc wire_test::nand2 {} {
    return [placed {VVDD B Y A VVDD} {VGND B n1 A Y} {0 1 2} {0 2} \
        {0.46 0.92 1.38} {0.615 1.075} 1.84]
}

proc wire_test::nor2 {} {
    return [placed {VVDD A n1 B Y} {VGND A Y B VGND} {0 2} {0 1 2} \
        {0.46 0.92 1.38} {0.615 1.075} 1.84]
}

proc wire_test::aoi21 {} {
    return [placed {n1 A2 VVDD A1 n1 B1 Y} {VGND A2 n2 A1 Y B1 VGND} {0 1 2 3} {0 2 3} \
        {0.625 1.105 1.605 2.135} {0.79 1.28 1.795} 2.76]
}

proc wire_test::oai21 {} {
    return [placed {Y B1 VVDD A1 n1 A2 Y} {Y B1 n2 A1 VGND A2 n2} {0 1 3} {0 1 2 3} \
        {0.49 1.09 1.74 2.27} {0.715 1.34 1.93} 2.76]
}

# Diffusion of pg_aoi21_1 from 0.48, centred in 2.76 um at pitches 0.48
# 0.50 0.53, and of pg_oai21_1 from 0.345 at pitches 0.60 0.65 0.53
test place_positions_aoi21 {
    expect [place::positions 0.48 {0.48 0.50 0.53}] {{0.625 1.105 1.605 2.135} {0.79 1.28 1.795}}
}

test place_positions_oai21 {
    expect [place::positions 0.345 {0.60 0.65 0.53}] {{0.49 1.09 1.74 2.27} {0.715 1.34 1.93}}
}

# Contacted columns of the hand-made cells, as place::contacted finds them
test wire_cases_contacted_as_placed {
    foreach cell {nand2 nor2 aoi21 oai21} {
        set placed [wire_test::$cell]
        set upper [dict get $placed upper]
        set lower [dict get $placed lower]
        expect [list $cell [place::contacted $upper $lower] [place::contacted $lower $upper]] \
            [list $cell [dict keys [dict get $placed pmos cuts]] [dict keys [dict get $placed nmos cuts]]]
    }
}

# Pad at 0.385 across: li1 from 0.305 to 0.635, 0.2 left of the trunk at 0.835.
test wire_pad_fits_at_li_spacing_left_of_trunk {
    expect [wire::pad_fits 0.385 across 0 {0.615 1.075} {{0.835 1.005 band}} {} 1.84] 1
}

test wire_pad_fits_refuses_past_li_spacing_left_of_trunk {
    expect [wire::pad_fits 0.39 across 0 {0.615 1.075} {} {} 1.84] 1
    expect [wire::pad_fits 0.39 across 0 {0.615 1.075} {{0.835 1.005 band}} {} 1.84] 0
}

# Pad at 1.285 across: li1 from 1.205, 0.2 right of the trunk's 1.005.
test wire_pad_fits_at_li_spacing_right_of_trunk {
    expect [wire::pad_fits 1.285 across 1 {0.615 1.075} {{0.835 1.005 band}} {} 1.84] 1
}

test wire_pad_fits_refuses_past_li_spacing_right_of_trunk {
    expect [wire::pad_fits 1.28 across 1 {0.615 1.075} {} {} 1.84] 1
    expect [wire::pad_fits 1.28 across 1 {0.615 1.075} {{0.835 1.005 band}} {} 1.84] 0
}

# Pad at 0.555 across: poly to 0.825, 0.25 short of the next gate at 1.075.
test wire_pad_fits_at_poly_spacing {
    expect [wire::pad_fits 0.555 across 0 {0.615 1.075} {} {} 1.84] 1
}

test wire_pad_fits_refuses_past_poly_spacing {
    expect [wire::pad_fits 0.56 across 0 {0.615 1.075} {} {} 1.84] 0
}

# li1 that rises to 1.02 under the pad row at 1.115 needs
# sqrt(0.2^2 - 0.095^2) = 0.176 um beside it, calculated.
test wire_pad_fits_beside_rise {
    expect [wire::pad_fits 2.06 across 2 {0.74 1.305 1.87} {{1.63 1.8 1.02}} {} 2.76] 1
}

test wire_pad_fits_refuses_past_rise {
    expect [wire::pad_fits 2.055 across 2 {0.74 1.305 1.87} {} {} 2.76] 1
    expect [wire::pad_fits 2.055 across 2 {0.74 1.305 1.87} {{1.63 1.8 1.02}} {} 2.76] 0
}

# Pad 0 across at 0.385 keeps its poly to its gate's right edge at 0.765;
# pad 1 along at 1.075 starts its poly at 1.015, 0.25 right of it.
test wire_pad_fits_at_poly_spacing_of_pad {
    expect [wire::pad_fits 0.385 across 0 {0.615 1.075} {} {1 {1.075 along}} 1.84] 1
}

test wire_pad_fits_refuses_past_poly_spacing_of_pad {
    expect [wire::pad_fits 0.385 across 0 {0.615 1.075} {} {1 {1.07 along}} 1.84] 0
}

# A router may put its mcon anywhere on a contact's li1, so met1 in the
# band keeps the kit's m1.2 (0.14) from the li1 widened by m1.4 (0.06) on
# both sides. Pad 0 at 0.385 across has li1 from 0.305 to 0.635, so met1
# may start at 0.835. Metal from 0.83 is refused although it keeps 0.14
# from an mcon at the left end of the li1.
test wire_pad_fits_at_kit_metal_spacing_right {
    expect [wire::pad_fits 0.385 across 0 {0.615 1.075} {{0.835 1.125 metal}} {} 1.84] 1
}

test wire_pad_fits_refuses_past_kit_metal_spacing_right {
    expect [wire::pad_fits 0.385 across 0 {0.615 1.075} {} {} 1.84] 1
    expect [wire::pad_fits 0.385 across 0 {0.615 1.075} {{0.83 1.12 metal}} {} 1.84] 0
}

# Pad 1 at 1.285 across has li1 from 1.205, so met1 may end at 1.005.
test wire_pad_fits_at_kit_metal_spacing_left {
    expect [wire::pad_fits 1.285 across 1 {0.615 1.075} {{0.715 1.005 metal}} {} 1.84] 1
}

test wire_pad_fits_refuses_past_kit_metal_spacing_left {
    expect [wire::pad_fits 1.285 across 1 {0.615 1.075} {} {} 1.84] 1
    expect [wire::pad_fits 1.285 across 1 {0.615 1.075} {{0.72 1.01 metal}} {} 1.84] 0
}

# Two licons from 1.86 have li1 from 1.78 to 2.45, so met1 left of them
# may end at 1.58.
test wire_pad_fits_two_licons_at_kit_metal_spacing_left {
    expect [wire::pad_fits 1.86 across 1 {0.835 1.735} {{1.29 1.58 metal}} {} 2.76 2] 1
}

test wire_pad_fits_refuses_two_licons_past_kit_metal_spacing_left {
    expect [wire::pad_fits 1.86 across 1 {0.835 1.735} {} {} 2.76 2] 1
    expect [wire::pad_fits 1.86 across 1 {0.835 1.735} {{1.295 1.585 metal}} {} 2.76 2] 0
}

# A licon 0.37 from a side edge. The poly and li1 of these pads stay 0.16
# and 0.185 inside their own limits at the edge.
test wire_pad_fits_at_npc_edge_left {
    expect [wire::pad_fits 0.37 across 0 {0.615 1.075} {} {} 1.84] 1
}

test wire_pad_fits_refuses_past_npc_edge_left {
    expect [wire::pad_fits 0.365 across 0 {0.615 1.075} {} {} 1.84] 0
}

test wire_pad_fits_at_npc_edge_right {
    expect [wire::pad_fits 1.3 across 1 {0.615 1.075} {} {} 1.84] 1
}

test wire_pad_fits_refuses_past_npc_edge_right {
    expect [wire::pad_fits 1.305 across 1 {0.615 1.075} {} {} 1.84] 0
}

# Two licons from 1.86 end at 2.39, 0.37 from the right edge of 2.76.
test wire_pad_fits_two_licons_at_npc_edge_right {
    expect [wire::pad_fits 1.86 across 1 {0.835 1.735} {} {} 2.76 2] 1
}

test wire_pad_fits_refuses_two_licons_past_npc_edge_right {
    expect [wire::pad_fits 1.865 across 1 {0.835 1.735} {} {} 2.76 2] 0
}

test wire_band_obstacles_nand2 {
    set placed [wire_test::nand2]
    set plan [wire::plan $placed]
    set obstacles [wire::band_obstacles $placed $plan [wire::rising $placed $plan {}]]
    expect [llength $obstacles] 1
    lassign [lindex $obstacles 0] x1 x2 top
    expect [list [format %.3f $x1] [format %.3f $x2] $top] {0.835 1.005 band}
}

# The committed pg_nand2_1 has its poly licons at 0.385 and 1.285.
test wire_place_pads_nand2 {
    set pads [wire::place_pads {0.615 1.075} {{0.835 1.005 band}} 1.84]
    expect [lsort -index 0 -integer -stride 2 $pads] {0 {0.385 across 1} 1 {1.285 across 1}}
}

# pg_aoi21_1 runs Y's crossing up the lane at 2.53. Raised, its Y landing
# (nMOS column 2 at 1.605) would put met1 from 1.46 to 1.75 in the band.
# That leaves 0.635 between it and the lane's met1, under the 0.73 that
# B1's access span (0.45 for one licon) and the kit's m1.2 on each side
# take, and left of the landing B1's poly would reach A1's gate.
test wire_place_pads_aoi21_refuses_raised_landing {
    set placed [wire_test::aoi21]
    set gates [dict get $placed gates]
    set plan [wire::plan $placed]
    expect [wire::landings $plan] 2
    dict set plan crossings {{Y 3 2 2.53}}
    set obstacles [wire::band_obstacles $placed $plan [wire::rising $placed $plan {}]]
    expect [lsort -index 0 -integer -stride 2 [wire::place_pads $gates $obstacles 2.76]] \
        {0 {0.71 along 1} 1 {1.25 along 1} 2 {1.79 along 1}}
    set obstacles [wire::band_obstacles $placed $plan [wire::rising $placed $plan 2] 2]
    expect [lmap obstacle $obstacles {
        lassign $obstacle x1 x2 top
        list [format %.3f $x1] [format %.3f $x2] $top
    }] {{2.385 2.675 metal} {1.460 1.750 metal} {1.520 1.690 1.02}}
    set fits {}
    foreach x [wire::candidates [lindex $gates 2]] {
        foreach style {across along} {
            if {[wire::pad_fits $x $style 2 $gates $obstacles {} 2.76]} {
                lappend fits [list $x $style]
            }
        }
    }
    expect $fits {}
    expect [wire::place_pads $gates $obstacles 2.76] {}
}

# The lane over Y's pMOS landing leaves B1's contact no room; the lane
# along the right edge does. No landing is raised, and A2's contact takes
# a second licon.
test wire_arrange_aoi21_as_built {
    set placed [wire_test::aoi21]
    set plan [wire::plan $placed]
    expect [wire::arrange_plan $placed $plan] {}
    set arranged [wire::arrange $placed]
    set crossings [dict get $arranged plan crossings]
    expect [llength $crossings] 1
    lassign [lindex $crossings 0] net p q lane
    expect [list $net $p $q [format %.3f $lane]] {Y 3 2 2.530}
    expect [dict get $arranged plan trunks] {}
    expect [dict get $arranged plan bridges] {{n1 pmos {0 2}}}
    expect [dict get $arranged raised] {}
    expect [lsort -index 0 -integer -stride 2 [dict get $arranged pads]] \
        {0 {0.41 along 2} 1 {1.31 along 1} 2 {1.85 along 1}}
}

# Raising either landing of n2's nMOS bridge leaves the contacts no room,
# and none takes a second licon.
test wire_arrange_oai21_as_built {
    set arranged [wire::arrange [wire_test::oai21]]
    expect [dict get $arranged plan] \
        {trunks {{Y straight 0 0}} crossings {} bridges {{Y pmos {0 3}} {n2 nmos {1 3}}}}
    expect [dict get $arranged raised] {}
    expect [lsort -index 0 -integer -stride 2 [dict get $arranged pads]] \
        {0 {0.855 along 1} 1 {1.395 along 1} 2 {1.935 along 1}}
}

# A pg_aoi21_1 made up at 7 sites and pitches 0.60 0.70 0.60 has room to
# raise Y's landing (nMOS column 2 at 1.96). Its met1 from 1.815 to 2.105
# keeps exactly the kit's m1.2 from the access spans of A1's contact (to
# 1.675) and B1's (from 2.245).
test wire_arrange_raises_landing_with_room {
    set placed [wire_test::placed {n1 A2 VVDD A1 n1 B1 Y} {VGND A2 n2 A1 Y B1 VGND} {0 1 2 3} {0 2 3} \
        {0.66 1.26 1.96 2.56} {0.885 1.535 2.185} 3.22]
    set arranged [wire::arrange $placed]
    lassign [lindex [dict get $arranged plan crossings] 0] net p q lane
    expect [list $net $p $q [format %.3f $lane]] {Y 3 2 2.990}
    expect [dict get $arranged raised] 2
    expect [lsort -index 0 -integer -stride 2 [dict get $arranged pads]] \
        {0 {0.465 along 2} 1 {1.365 along 1} 2 {2.385 across 1}}
}

test wire_place_pads_refuses_full_band {
    expect [wire::place_pads {0.615 1.075} {{0 1.84 band}} 1.84] {}
}

test wire_plan_nand2_trunk_down {
    expect [wire::plan [wire_test::nand2]] {trunks {{Y down 1 2}} crossings {} bridges {}}
}

test wire_plan_nor2_trunk_up {
    expect [wire::plan [wire_test::nor2]] {trunks {{Y up 2 1}} crossings {} bridges {}}
}

test wire_plan_aoi21_crossing_and_bridge {
    expect [wire::plan [wire_test::aoi21]] {trunks {} crossings {{Y 3 2 2.135}} bridges {{n1 pmos {0 2}}}}
}

test wire_plan_oai21_straight_and_bridges {
    expect [wire::plan [wire_test::oai21]] \
        {trunks {{Y straight 0 0}} crossings {} bridges {{Y pmos {0 3}} {n2 nmos {1 3}}}}
}

# Y in pMOS column 2 and in two nMOS columns, the nearer one second, then
# first: the trunk takes the nearer.
test wire_plan_nearer_column_second {
    set placed [wire_test::placed {VVDD A n1 B Y C VVDD D VVDD} {Y A VGND B n2 C Y D VGND} \
        {0 2 3 4} {0 1 3 4} {0.46 0.92 1.38 1.84 2.3} {0.615 1.075 1.535 1.995} 2.76]
    expect [dict get [wire::plan $placed] trunks] {{Y down 2 3}}
}

test wire_plan_nearer_column_first {
    set placed [wire_test::placed {VVDD A n1 B Y C VVDD D VVDD} {VGND A Y B n2 C VGND D Y} \
        {0 2 3 4} {0 1 3 4} {0.46 0.92 1.38 1.84 2.3} {0.615 1.075 1.535 1.995} 2.76]
    expect [dict get [wire::plan $placed] trunks] {{Y down 2 1}}
}

# Lanes 0.23 in from each side edge: met1 0.145 either side of the lane
# keeps half of m1.2 from the edge.
test wire_lanes_crossing_right_of_middle {
    expect [lmap lane [wire::lanes [wire_test::aoi21]] {format %.3f $lane}] {2.135 2.530 0.230}
}

# pg_aoi21_1 mirrored: Y crosses from pMOS column 0 at 0.625.
test wire_lanes_crossing_left_of_middle {
    set placed [wire_test::placed {Y B1 n1 A1 VVDD A2 n1} {VGND B1 Y A1 n2 A2 VGND} {0 1 2 3} {0 1 3} \
        {0.625 1.155 1.655 2.135} {0.815 1.33 1.82} 2.76]
    expect [dict get [wire::plan $placed] crossings] {{Y 0 1 0.625}}
    expect [lmap lane [wire::lanes $placed] {format %.3f $lane}] {0.625 0.230 2.530}
}

test wire_lanes_without_crossing {
    expect [wire::lanes [wire_test::nand2]] {{}}
}

test wire_plan_refuses_missing_cuts {
    set placed [dict remove [wire_test::nand2] nmos]
    refusal {wire::plan $placed}
}

# Two contacted nMOS columns, Y and n1, neither on VGND nor rising, each
# with li1 0.08 around both licons: 0.33 wide, so 0.53 apart keeps li.3.
proc wire_test::plain_pair {apart} {
    return [wire_test::placed {VVDD A n1 B VVDD} {Y A n1 B VGND} {0 2} {0 1} \
        [list 0.46 [expr {0.46 + $apart}] 1.84] {0.615 1.075} 2.3]
}

test wire_widenings_refuses_plain_pair_at_pitch {
    expect [wire::widenings [wire_test::plain_pair 0.46] {}] {{0 {low high} 1 {low high}} {nMOS columns 0 and 1 stand 0.460 um apart and both need li1 around their low licon, which leaves less than li.3 between them (R18)}}
}

test wire_widenings_refuses_plain_pair_past_close {
    expect [lindex [wire::widenings [wire_test::plain_pair 0.525] {}] 1] \
        {nMOS columns 0 and 1 stand 0.525 um apart and both need li1 around their low licon, which leaves less than li.3 between them (R18)}
}

test wire_widenings_plain_pair_at_close {
    expect [wire::widenings [wire_test::plain_pair 0.53] {}] {{0 {low high} 1 {low high}} {}}
}

# A VGND column beside one that rises staggers: high beside low.
test wire_widenings_staggers_vgnd_beside_rise {
    set placed [wire_test::placed {VVDD A n1 B VVDD} {VGND A Y B n1} {0 2} {0 1} \
        {0.46 0.92 1.38} {0.615 1.075} 1.84]
    expect [wire::widenings $placed {1 1.02}] {{0 high 1 low} {}}
}

# pMOS bridges of A over columns at 0.3 and 0.6 and of B from a column at
# x: met1 0.145 either side of the columns leaves x - 0.89 between them.
proc wire_test::bridges {x} {
    set placed [wire_test::placed {A g A g B g B} {VGND g VGND g VGND g VGND} {0 1 2 3} {} \
        [list 0.3 0.6 $x [expr {$x + 0.35}]] {0.375 0.8 1.2} 2.3]
    set plan {trunks {} crossings {} bridges {{A pmos {0 1}} {B pmos {2 3}}}}
    return [wire::metal_shapes $placed $plan {}]
}

test wire_metal_shapes_refuses_past_spacing {
    expect [dict get [wire_test::bridges 1.055] conflict] "met1 of B and A stand 0.165 um apart, under m1.2"
}

test wire_metal_shapes_at_spacing {
    set metal [wire_test::bridges 1.06]
    expect [dict get $metal conflict] {}
    expect [llength [dict get $metal shapes]] 4
}

# Gates 0.9 apart in a made-up 2.76 um cell: two licons fit on each
# contact, from 0.465 (li1 to 1.075, 0.2 short of Y's trunk at 1.275) and
# from 1.725 (li1 from 1.645, 0.2 past the trunk's 1.445).
test wire_arrange_plan_second_licons {
    set placed [wire_test::placed {VVDD A Y B VVDD} {VGND A n1 B Y} {0 1 2} {0 2} \
        {0.46 1.36 2.26} {0.835 1.735} 2.76]
    set arranged [wire::arrange_plan $placed [wire::plan $placed]]
    expect [lsort -index 0 -integer -stride 2 [dict get $arranged pads]] {0 {0.465 across 2} 1 {1.725 across 2}}
}

# With two licons, pg_nand2_1's A contact keeps poly.2 from B's gate only
# from 0.235 or less, and B's only from 1.075 on, which ends 0.135 past the
# right npc_edge limit.
test wire_arrange_plan_one_licon_nand2 {
    set placed [wire_test::nand2]
    set arranged [wire::arrange_plan $placed [wire::plan $placed]]
    expect [lsort -index 0 -integer -stride 2 [dict get $arranged pads]] {0 {0.385 across 1} 1 {1.285 across 1}}
}

# Header drains 0.92 apart over both VVDD columns of pg_nand2_1
test place_header_two_columns {
    expect [place::header pg_nand2_1 [wire_test::nand2]] {0.315 0.46}
}

test place_header_one_column_first_drain {
    expect [place::header pg_nor2_1 [wire_test::nor2]] {0.315 0.46}
    expect [place::header pg_aoi21_1 [wire_test::aoi21]] {0.96 0.46}
    expect [place::header pg_oai21_1 [wire_test::oai21]] {0.945 0.46}
}

# VVDD at 1.38: a header from 1.235 would end at 2.445, past 1.525.
# A mirrored pg_nor2_1, whose VVDD column stands at the right end: the
# header over it would pass the side edge, and under its second drain site
# B's bypass would miss VVDD, so it is refused.
test place_header_refuses_vvdd_at_right_end {
    set placed [wire_test::placed {Y B n1 A VVDD} {VGND B Y A VGND} {0 2} {0 1 2} \
        {0.46 0.92 1.38} {0.615 1.075} 1.84]
    expect [refusal {place::header pg_test $placed}] \
        "cell pg_test: the header over the VVDD columns would reach past 0.315 um from a side edge"
}

test place_header_refuses_close_columns {
    set placed [wire_test::placed {VVDD A n1 B VVDD} {VGND A Y B VGND} {0 2} {0 1 2} \
        {0.46 0.915 1.37} {0.61 1.0675} 1.84]
    expect [refusal {place::header pg_test $placed}] \
        "cell pg_test: the VVDD columns are 0.910 um apart; the header drains stand at least 0.92 um apart"
}

# VVDD columns 0.93 apart ask for a header pitch of 0.465, which puts its
# gates 0.0725 from their licons, off the 5 nm grid.
test place_header_refuses_off_grid_gates {
    set placed [wire_test::placed {VVDD A n1 B VVDD} {VGND A Y B VGND} {0 2} {0 1 2} \
        {0.46 0.925 1.39} {0.615 1.08} 2.3]
    if {![catch {place::header pg_test $placed} result]} {
        lassign $result left pitch
        set gate [expr {$left + [relaxed::value licon.5a] + $fet::cut + ($pitch - $fet::length - $fet::cut) / 2.0}]
        if {abs($gate * 200 - round($gate * 200)) > 1e-6} {
            error "accepted {$result}: the first header gate stands at [format %.4f $gate] um, off the 5 nm grid"
        }
    }
}

test place_header_refuses_past_side_edge {
    set placed [wire_test::placed {VVDD A n1 B VVDD} {VGND A Y B VGND} {0 2} {0 1 2} \
        {0.45 0.91 1.37} {0.605 1.065} 1.84]
    expect [refusal {place::header pg_test $placed}] \
        "cell pg_test: the header over the VVDD columns would reach past 0.315 um from a side edge"
}

test place_header_refuses_three_columns {
    set placed [wire_test::placed {VVDD A n1 B VVDD C VVDD} {VGND A Y B VGND C Y} {0 2 3} {0 1 2 3} \
        {0.46 0.92 1.38 1.84} {0.615 1.075 1.535} 2.3]
    expect [refusal {place::header pg_test $placed}] \
        "cell pg_test: the pMOS row has 3 VVDD columns; the header joins one or two"
}

# Rows whose gate contacts fit but whose nMOS columns 0 and 1, both plain
# and 0.46 apart, would widen at the same licon: the arrangement fails with
# that reason, not with the contacts'.
test wire_arrange_names_widening_clash {
    set placed [wire_test::placed {VVDD A Y B VVDD} {X A Y B VGND} {0 1 2} {0 1 2} \
        {0.46 0.92 1.38} {0.615 1.075} 1.84]
    expect [dict size [wire::place_pads {0.615 1.075} {} 1.84]] 2
    expect [wire::arrange $placed] {}
    expect $wire::failure \
        "nMOS columns 0 and 1 stand 0.460 um apart and both need li1 around their low licon, which leaves less than li.3 between them (R18)"
}

# A contact of one licon at 1.0 on a gate at 1.01: across, poly runs
# licon.8a (0.10) past the cut to the sides and licon.8 (0.06) above and
# below; along, the other way round.
test fet_poly_contact_shape_styles {
    foreach style {across along} {
        lappend shapes [lmap box [fet::poly_contact_shape 1.0 1.115 1 1.01 1.16 $style] {
            lmap value $box {format %.3f $value}
        }]
    }
    expect $shapes {{{0.900 1.055 1.270 1.345} {0.920 1.115 1.250 1.285}} {{0.940 1.015 1.230 1.385} {0.920 1.115 1.250 1.285}}}
}

test fet_poly_contact_shape_refuses_unknown_style {
    expect [refusal {fet::poly_contact_shape 1.0 1.115 1 1.01 1.16 sideways}] \
        "fet: no contact style 'sideways'; the styles are across and along"
}

# Second mcons of the nMOS landings that take one, on the cells as built
proc wire_test::second_cuts {name placed {extra {}}} {
    set arranged [wire::arrange $placed]
    set shapes [wire::li_shapes $name $placed $arranged]
    set second [wire::second_cuts $placed [dict get $arranged plan] [dict get $arranged raised] \
        [concat [dict get $shapes all] $extra] [dict get $shapes pads]]
    return [dict map {key boxes} $second {lmap value $boxes {
        if {[llength $value] == 4} {lmap number $value {format %.3f $number}} else {set value}
    }}]
}

# Y's landing in column 2 (cut 1.52 to 1.69) takes its second mcon 0.21
# to the left, over A1's gate and the uncontacted n2 column, with li1 from
# 1.14 0.35 past the VGND column's li1.
test wire_second_cuts_aoi21_beside {
    set second [wire_test::second_cuts pg_aoi21_1 [wire_test::aoi21]]
    expect [dict get $second cuts] {{1.140 0.470 1.310 0.640}}
    expect [dict get $second li] {Y {1.140 0.470 1.440 0.640}}
}

# An li1 box of another net 0.195 left of that li1 moves the second mcon
# on; at 0.20 it stays.
test wire_second_cuts_aoi21_moves_past_li_spacing {
    set second [wire_test::second_cuts pg_aoi21_1 [wire_test::aoi21] {X {0.745 0.47 0.945 0.64}}]
    if {[dict get $second cuts] eq {{1.140 0.470 1.310 0.640}}} {
        error "the second mcon stayed 0.195 from another net's li1"
    }
    set second [wire_test::second_cuts pg_aoi21_1 [wire_test::aoi21] {X {0.74 0.47 0.94 0.64}}]
    expect [dict get $second cuts] {{1.140 0.470 1.310 0.640}}
}

# pg_oai21_1's right n2 landing (cut 2.185 to 2.355 at 0.47) takes its
# second mcon above and to the right, 0.2147 from the first. Its li1 bar
# reaches down to 0.745, so that it meets the column's li1 (to 0.915) over
# li.1's 0.17 and leaves no neck. The left landing, between Y, VGND and
# the gate contacts, has no room.
test wire_second_cuts_oai21_above_right_only {
    set second [wire_test::second_cuts pg_oai21_1 [wire_test::oai21]]
    expect [dict get $second cuts] {{2.445 0.830 2.615 1.000}}
    expect [dict get $second li] {n2 {2.435 0.745 2.615 1.000}}
}

test wire_second_cuts_none_without_landings {
    expect [wire_test::second_cuts pg_nand2_1 [wire_test::nand2]] {cuts {} li {} metal {}}
}

# Another net at our spacing passes, 5 nm closer fails; the nearer box
# decides whichever comes first.
test wire_clear_other_net_at_spacing {
    expect [wire::clear A {0 0 1 1} {B {1.2 0 2 1}} 0.2] 1
    expect [wire::clear A {0 0 1 1} {B {1.195 0 2 1}} 0.2] 0
    expect [wire::clear A {0 0 1 1} {B {1.3 0 2 1} C {1.195 0 2 1}} 0.2] 0
    expect [wire::clear A {0 0 1 1} {C {1.195 0 2 1} B {1.3 0 2 1}} 0.2] 0
}

# A box of its own net 0.1 away leaves a notch unless a third box of the
# net fills the gap.
test wire_clear_own_net_notch {
    expect [wire::clear A {0 0 1 1} {A {1.1 0 2 1}} 0.2] 0
    expect [wire::clear A {0 0 1 1} {A {1.1 0 2 1} A {0.5 0 1.5 1}} 0.2] 1
    expect [wire::clear A {0 0 1 1} {A {1.1 0 2 1}} 0.2 {{0.5 0.2 1.5 0.8}}] 0
    expect [wire::clear A {0 0 1 1} {A {1 0 2 1}} 0.2] 1
}

test wire_gap_between_boxes {
    expect [wire::gap {0 0 1 1} {1.1 0.5 2 2}] {1 0.5 1.1 1}
    expect [wire::gap {1.1 0.5 2 2} {0 0 1 1}] {1 0.5 1.1 1}
    expect [wire::gap {0 0 1 1} {1.1 1.2 2 2}] {1 1 1.1 1.2}
}
