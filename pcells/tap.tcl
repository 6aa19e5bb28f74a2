# Substrate and well taps with two licons each, every licon its own tile.

namespace eval tap {
    variable kinds {
        ntap {diffusion nsubdiff contact nsubdiffcont}
        ptap {diffusion psubdiff contact psubdiffcont}
    }
    # Tap around a licon at the ends of the row of cuts (licon.7)
    variable end 0.12
}

# Draw a tap of kind (ntap or ptap) with its lower-left at (x, y) and its
# two cuts along direction (x or y). The tap runs licon.5a past the cuts
# across the row and the licon.7 end enclosure along it; li1 covers the
# cuts and runs li.5 past them along the row. Returns {diffusion li1 cuts}.
proc tap::draw {kind x y direction} {
    variable kinds
    variable end
    if {![dict exists $kinds $kind]} {
        error "tap: no tap kind $kind; the kinds are [dict keys $kinds]"
    }
    if {$direction ni {x y}} {
        error "tap: direction $direction is neither x nor y"
    }
    set cut $fet::cut
    set side [relaxed::value licon.5a]
    set length [expr {2 * $cut + [relaxed::value licon.2]}]
    set across [expr {$cut + 2 * $side}]
    set along [expr {$length + 2 * $end}]
    if {$direction eq "x"} {
        set diffusion [list $x $y [expr {$x + $along}] [expr {$y + $across}]]
        set first [list [expr {$x + $end}] [expr {$y + $side}]]
        set step {1 0}
    } else {
        set diffusion [list $x $y [expr {$x + $across}] [expr {$y + $along}]]
        set first [list [expr {$x + $side}] [expr {$y + $end}]]
        set step {0 1}
    }
    shape::fill [dict get $kinds $kind diffusion] $diffusion
    set cuts {}
    lassign $first x1 y1
    lassign $step dx dy
    foreach index {0 1} {
        set offset [expr {$index * ($cut + [relaxed::value licon.2])}]
        set tile [list [expr {$x1 + $dx * $offset}] [expr {$y1 + $dy * $offset}] \
            [expr {$x1 + $dx * $offset + $cut}] [expr {$y1 + $dy * $offset + $cut}]]
        shape::fill [dict get $kinds $kind contact] $tile
        lappend cuts $tile
    }
    lassign [lindex $cuts 0] cx1 cy1
    lassign [lindex $cuts end] - - cx2 cy2
    set around $fet::li_around
    if {$direction eq "x"} {
        set li [list [expr {$cx1 - $around}] $cy1 [expr {$cx2 + $around}] $cy2]
    } else {
        set li [list $cx1 [expr {$cy1 - $around}] $cx2 [expr {$cy2 + $around}]]
    }
    shape::fill li $li
    return [list $diffusion $li $cuts]
}
