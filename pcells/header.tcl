# The header block: two pfet_01v8_hvt headers sharing their VPWR source
# column, with the configuration set by the cut sites D1, D2 and B.
#   D1  drain licons of header 1   S1 S2
#   D2  drain licons of header 2   S2
#   B   mcon pair from VVDD to the widened VPWR rail   S0

namespace eval header {
    variable width 0.86
    variable fingers 2
    variable sites {
        S0 {D1 0 D2 0 B 1}
        S1 {D1 1 D2 0 B 0}
        S2 {D1 1 D2 1 B 0}
    }
}

proc header::configurations {} {
    variable sites
    return [dict keys $sites]
}

proc header::site {configuration name} {
    variable sites
    if {![dict exists $sites $configuration]} {
        error "header: no configuration '$configuration'; the configurations are [join [dict keys $sites] {, }]"
    }
    return [dict get $sites $configuration $name]
}

# Draw the block with its diffusion from left at the given pitch.
# Returns a dict: drains (x of D1 and D2), source (x), vvdd_top (y of the
# top of the li1 bar joining the drains), sleep (li1 box of the SLEEP pin).
proc header::draw {name configuration left pitch} {
    variable fingers
    set cut $fet::cut
    set contacted [list 1]
    if {[site $configuration D1]} {
        lappend contacted 0
    }
    if {[site $configuration D2]} {
        lappend contacted 2
    }
    set device [fet::draw pfet_01v8_hvt ${name}_header $left $frame::header_bottom \
        $header::width $fingers $contacted $pitch]
    lassign [dict get $device columns] drain1 source drain2
    lassign [dict get $device gates] gate1 gate2
    set top [expr {$frame::header_bottom + $header::width}]
    set offsets [fet::cut_offsets [expr {$frame::header_bottom + [relaxed::value licon.5a]}] \
        [expr {$top - [relaxed::value licon.5a]}]]
    set cut_top [expr {[lindex $offsets end] + $cut}]

    # VPWR source column down to the widened rail
    set around [relaxed::value m1.4]
    set stack_bottom [frame::stack_bottom]
    via::stack mcon [expr {$source - $cut / 2.0}] $stack_bottom 2 y
    set source_top [expr {$cut_top + $fet::li_around}]
    shape::paint li [expr {$source - $cut / 2.0}] $stack_bottom [expr {$source + $cut / 2.0}] $source_top

    # Site B: the widening is drawn in every configuration, the cuts only in S0
    set bypass [via::tiles mcon [expr {$drain1 - $cut / 2.0}] $stack_bottom 2 y]
    lassign [lindex $bypass 0] x1 y1
    lassign [lindex $bypass end] - - x2 y2
    shape::paint metal1 [expr {$x1 - $around}] [expr {$y1 - $around}] [expr {$x2 + $around}] [expr {$y2 + $around}]
    if {[site $configuration B]} {
        via::cuts mcon [expr {$drain1 - $cut / 2.0}] $stack_bottom 2 y
    }

    # VVDD bar joining both drain columns above the source column, and the
    # drain columns up to it in every configuration
    set bar_bottom [expr {$source_top + [relaxed::value li.3]}]
    set bar_top [expr {$bar_bottom + $cut}]
    shape::paint li [expr {$drain1 - $cut / 2.0}] $bar_bottom [expr {$drain2 + $cut / 2.0}] $bar_top
    set drain_bottom [expr {[lindex $offsets 0] - $fet::li_around}]
    foreach drain [list $drain1 $drain2] {
        shape::paint li [expr {$drain - $cut / 2.0}] $drain_bottom [expr {$drain + $cut / 2.0}] $bar_top
    }

    # SLEEP: both gates joined in poly above the bar, two licons
    set spacing [relaxed::value licon.2]
    set middle [expr {($drain1 + $drain2) / 2.0}]
    set sleep_bottom [expr {$bar_top + [relaxed::value li.3]}]
    set first [expr {$middle - $spacing / 2.0 - $cut}]
    set poly_top [expr {$top + [relaxed::value poly.8]}]
    foreach gate [list $gate1 $gate2] {
        shape::paint poly $gate $poly_top [expr {$gate + $fet::length}] $sleep_bottom
    }
    lassign [fet::poly_contact $first $sleep_bottom 2 $gate1 [expr {$gate2 + $fet::length}]] - sleep

    return [dict create drains [list $drain1 $drain2] source $source \
        vvdd_top $bar_top sleep $sleep]
}
