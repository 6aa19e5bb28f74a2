# The tie cell: the nMOS in the logic row holds the output at VGND, and the
# pMOS in the header row, gated by the output, holds the nMOS gate (HOLD)
# at VPWR. The output climbs on the left to the pMOS gate contact in the
# SLEEP band; HOLD runs down the pMOS drain column to the nMOS gate contact
# in the band. An ntap under the pMOS source column shares its VPWR stack,
# and a ptap under the top rail holds the substrate at VGND.

namespace eval tie {
    variable sites 4
}

proc tie::device {name body kind} {
    set devices [dict get $body $kind]
    lassign [dict keys $devices] device
    return [dict get $devices $device]
}

proc tie::draw {name body} {
    variable sites
    set cut $fet::cut
    set half [expr {$cut / 2.0}]
    set around $fet::li_around
    set pitch $place::pitch
    set spacing [relaxed::value li.3]
    set width [expr {$sites * $frame::site}]
    set rail_top [expr {$frame::li_rail / 2.0}]

    # nMOS: output on the left column, VGND on the right
    set nmos [fet::draw nfet_01v8 ${name}_nmos $frame::edge_ndiff $frame::ndiff_bottom \
        [dict get [device $name $body nmos] w] 1 {0 1} $pitch]
    lassign [dict get $nmos columns] output_x ground_x
    set gate [lindex [dict get $nmos gates] 0]
    set cuts_top [expr {[lindex [dict get $nmos cuts 0] end] + $cut}]
    shape::paint li [expr {$output_x - $half - $around}] [expr {$rail_top + $spacing}] \
        [expr {$output_x + $half + $around}] $cuts_top
    set ground_top [expr {$cuts_top + $around}]
    shape::paint li [expr {$ground_x - $half}] 0 [expr {$ground_x + $half}] $ground_top

    # HOLD contact on the nMOS gate, right of the output's li1
    set track_right [expr {$output_x + $half}]
    set hold_x [expr {$track_right + $spacing + $around + $half}]
    set hold_bottom [expr {max([wire::band_cut_bottom], $ground_top + $spacing)}]
    lassign [fet::poly_contact [expr {$hold_x - $half}] $hold_bottom 2 $gate [expr {$gate + $fet::length}]] hold_poly hold_li
    shape::paint poly $gate $frame::ndiff_top [expr {$gate + $fet::length}] [lindex $hold_poly 1]

    # pMOS: HOLD drain over the HOLD contact, VPWR source on the right
    set pmos_left [expr {$hold_x - $half - [relaxed::value licon.5a]}]
    set pmos [fet::draw pfet_01v8_hvt ${name}_pmos $pmos_left $frame::header_bottom \
        [dict get [device $name $body pmos] w] 1 {0 1} $pitch]
    lassign [dict get $pmos columns] - source_x
    set pmos_gate [lindex [dict get $pmos gates] 0]
    set pmos_top [expr {[lindex [dict get $pmos cuts 0] end] + $cut + $around}]
    if {[lindex [dict get $pmos diffusion] 2] > $width - $frame::edge_ndiff + 1e-6} {
        error "tie: the pMOS of $name reaches past [expr {$width - $frame::edge_ndiff}] um"
    }
    shape::paint li [expr {$hold_x - $half}] $hold_bottom [expr {$hold_x + $half}] $pmos_top

    # ntap under the source column, which carries both to the VPWR stack
    set ntap_bottom [expr {max([lindex $hold_poly 3] + [relaxed::value poly.4], \
        $frame::nwell_bottom + [relaxed::value difftap.8], [lindex $hold_li 3] + $spacing - $tap::end + $around)}]
    set ntap_bottom [expr {max($ntap_bottom, [lindex $frame::tie_nsdm 0] + $frame::implant_around)}]
    lassign [tap::draw ntap [expr {$source_x - $half - [relaxed::value licon.5a]}] $ntap_bottom y] - ntap_li
    via::stack mcon [expr {$source_x - $half}] [frame::stack_bottom] 2 y
    shape::paint li [expr {$source_x - $half}] [lindex $ntap_li 1] [expr {$source_x + $half}] $pmos_top

    # Output gate contact in the SLEEP band, joined to the output's track
    set band [expr {$pmos_top + 2 * $spacing + $cut}]
    set pad_right [expr {$pmos_gate + $fet::length - [relaxed::value licon.8a]}]
    set pad_left [expr {$pad_right - 2 * $cut - [relaxed::value licon.2]}]
    lassign [fet::poly_contact $pad_left $band 2 $pmos_gate [expr {$pmos_gate + $fet::length}]] output_poly output_li
    shape::paint poly $pmos_gate [expr {[lindex [dict get $pmos diffusion] 3]}] \
        [expr {$pmos_gate + $fet::length}] [lindex $output_poly 1]
    set track [list [expr {$output_x - $half}] $cuts_top [expr {$output_x + $half}] [lindex $output_li 3]]
    shape::fill li $track
    shape::paint li [lindex $track 0] [lindex $output_li 1] [lindex $output_li 2] [lindex $output_li 3]

    # ptap under the top rail
    set ptap_bottom [expr {max([lindex $output_poly 3] + [relaxed::value poly.4], \
        [lindex $output_li 3] + $spacing - [relaxed::value licon.5a], \
        $band + $cut + $frame::contact_to_pdiff)}]
    set ptap_left [expr {$width / 2.0 - (2 * $cut + [relaxed::value licon.2]) / 2.0 - $tap::end}]
    lassign [tap::draw ptap [shape::snap $ptap_left] $ptap_bottom x] - ptap_li
    shape::paint li [lindex $ptap_li 0] [lindex $ptap_li 1] [lindex $ptap_li 2] $frame::height

    set pin [list [lindex $track 0] $hold_bottom [lindex $track 2] [expr {$hold_bottom + $cut}]]
    return [dict create width $width pin $pin]
}
