# The double-height frame: rails, wells, implants and the pgdbl site.
# The lower row is a hd row; the upper row is a hd row flipped, so the
# rails, wells and implants meet hd cells edge to edge.

namespace eval frame {
    variable site 0.46
    variable height 5.44
    variable rail 0.48
    variable li_rail 0.17
    variable ndiff_bottom 0.255
    variable ndiff_top 0.905
    variable pdiff_bottom 1.52
    variable pdiff_top 2.52
    variable header_bottom 3.07
    variable nwell_bottom 1.305
    variable nwell_top 4.135
    variable nwell_overhang 0.19
    # ndiff stays this far from the side edges: its NSDM then ends 0.19
    # from the edge where it rises above hd's 1.015, so two of our cells
    # leave nsdm.1's 0.38 between them.
    variable edge_ndiff 0.315
    variable edge_poly 0.105
    # Poly licon to pdiff: licon.9 to PSDM, and PSDM around pdiff.
    variable contact_to_pdiff 0.235
    variable nsdm {-0.19 1.015}
    variable psdm {1.395 4.085}
    variable hvtp {2.72 4.19}
    # NSDM of the tie cell's ntap: it starts nsdm.1's 0.38 above the NSDM
    # that Magic grows over the ndiff (1.03), and ends where hd's tap
    # cell's NSDM ends.
    variable tie_nsdm {1.41 2.53}
    # Implant around a tap, as Magic grows it
    variable implant_around 0.125
}

# The vertical stack from the bottom edge to the nwell top.
proc frame::stack {nmos_width pmos_width header_width} {
    variable edge_poly
    variable contact_to_pdiff
    set band [expr {[relaxed::value licon.14] + $fet::cut + $contact_to_pdiff}]
    set parts [list $edge_poly [relaxed::value poly.8] $nmos_width $band \
        $pmos_width [relaxed::value poly.8] [relaxed::value poly.2] \
        [relaxed::value poly.8] $header_width [relaxed::value difftap.8]]
    set total 0
    foreach part $parts {
        set total [expr {$total + $part}]
    }
    return [list [shape::snap $total] $parts]
}

proc frame::check_stack {nmos_width pmos_width header_width} {
    variable nwell_top
    lassign [stack $nmos_width $pmos_width $header_width] total parts
    if {$total > $nwell_top + 1e-6} {
        error "frame: the stack [join $parts { + }] = $total um rises above the nwell top $nwell_top um"
    }
    return $total
}

# Lowest y of the two stacked mcons that reach the VPWR rail, which is
# widened upward to hold them.
proc frame::stack_bottom {} {
    variable height
    variable rail
    return [expr {$height / 2.0 - $rail / 2.0 + [relaxed::value m1.4]}]
}

proc frame::sites {width} {
    variable site
    return [expr {int(round($width / $site))}]
}

proc frame::file_units {rectangle} {
    return [lmap value $rectangle {expr {int(round($value * 200))}}]
}

# Properties of the cell in .mag file units (5 nm). Magic 8.3.629 saves
# mask hints set in a session as empty strings, so the build writes these
# into the saved file.
proc frame::properties {width {class CORE} {hints {}}} {
    variable height
    variable nsdm
    variable psdm
    variable hvtp
    set properties [dict create \
        FIXED_BBOX [file_units [list 0 0 $width $height]] \
        LEFclass $class \
        LEFsite pgdbl \
        LEFsymmetry {X Y} \
        MASKHINTS_HVTP [file_units [list 0 [lindex $hvtp 0] $width [lindex $hvtp 1]]] \
        MASKHINTS_NSDM [file_units [list 0 [lindex $nsdm 0] $width [lindex $nsdm 1]]] \
        MASKHINTS_PSDM [file_units [list 0 [lindex $psdm 0] $width [lindex $psdm 1]]]]
    return [dict merge $properties $hints]
}

# The tie cell's ntap sits where the gates have logic pMOS, so NSDM takes
# that band to the side edges, as hd's tap cell has it, and PSDM starts
# where NSDM ends.
proc frame::tie_properties {width} {
    variable nsdm
    variable psdm
    variable tie_nsdm
    return [properties $width {CORE TIELOW} [dict create \
        MASKHINTS_NSDM [file_units [list 0 [lindex $nsdm 0] $width [lindex $nsdm 1] \
            0 [lindex $tie_nsdm 0] $width [lindex $tie_nsdm 1]]] \
        MASKHINTS_PSDM [file_units [list 0 [lindex $tie_nsdm 1] $width [lindex $psdm 1]]]]]
}

proc frame::draw {width} {
    variable height
    variable rail
    variable li_rail
    variable site
    variable nwell_bottom
    variable nwell_top
    variable nwell_overhang
    variable nsdm
    set half [expr {$rail / 2.0}]
    set li_half [expr {$li_rail / 2.0}]
    set middle [expr {$height / 2.0}]

    # Rails
    foreach y [list 0 $height] {
        shape::paint metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        shape::paint li 0 [expr {$y - $li_half}] $width [expr {$y + $li_half}]
        for {set index 0} {$index < [sites $width]} {incr index} {
            set x [expr {($index + 0.5) * $site}]
            set half_tile [expr {[via::kind mcon tile] / 2.0}]
            shape::paint mcon [expr {$x - $half_tile}] [expr {$y - $half_tile}] \
                [expr {$x + $half_tile}] [expr {$y + $half_tile}]
        }
    }
    shape::paint metal1 0 [expr {$middle - $half}] $width [expr {$middle + $half}]

    # Wells
    shape::paint nwell -$nwell_overhang $nwell_bottom [expr {$width + $nwell_overhang}] $nwell_top
    shape::paint pwell 0 -$li_half $width [lindex $nsdm 1]
}
