# Via stacks of two or more cuts, each cut its own minimum tile.

namespace eval via {
    # cut tile, least cut spacing rule, lower layer, upper layer, enclosure
    # of the upper layer; Magic's via1 tile carries 0.055 of met1 around
    # its 0.15 cut, so its tiles are 0.26 wide.
    variable kinds {
        mcon {tile 0.17 cut 0.17 spacing ct.2  lower li     upper metal1 around m1.4}
        via1 {tile 0.26 cut 0.15 spacing via.2 lower metal1 upper metal2 around via.4a}
    }
}

proc via::kind {kind key} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "via: no via kind $kind; the kinds are [dict keys $kinds]"
    }
    return [dict get $kinds $kind $key]
}

# Cut tiles of a stack of count cuts from (x, y), its lower-left, along
# direction (x or y). Returns the tiles as {x1 y1 x2 y2}.
proc via::tiles {kind x y count direction} {
    if {$count < 2} {
        error "via: a $kind stack needs at least two cuts, not $count"
    }
    set tile [kind $kind tile]
    set cut [kind $kind cut]
    set step [expr {$cut + [relaxed::value [kind $kind spacing]]}]
    set tiles {}
    for {set index 0} {$index < $count} {incr index} {
        set offset [expr {$index * $step}]
        if {$direction eq "x"} {
            lappend tiles [list [expr {$x + $offset}] $y [expr {$x + $offset + $tile}] [expr {$y + $tile}]]
        } else {
            lappend tiles [list $x [expr {$y + $offset}] [expr {$x + $tile}] [expr {$y + $offset + $tile}]]
        }
    }
    return $tiles
}

# Draw the stack with both conductors across it. The upper conductor
# surrounds the cuts by our enclosure. Returns {tiles upper}.
proc via::stack {kind x y count direction} {
    set tiles [tiles $kind $x $y $count $direction]
    set margin [expr {([kind $kind tile] - [kind $kind cut]) / 2.0}]
    set around [expr {[relaxed::value [kind $kind around]] - $margin}]
    lassign [lindex $tiles 0] x1 y1
    lassign [lindex $tiles end] - - x2 y2
    shape::paint [kind $kind lower] $x1 $y1 $x2 $y2
    set upper [list [expr {$x1 - $around}] [expr {$y1 - $around}] \
        [expr {$x2 + $around}] [expr {$y2 + $around}]]
    shape::fill [kind $kind upper] $upper
    foreach tile $tiles {
        shape::fill $kind $tile
    }
    return [list $tiles $upper]
}

# Only the cuts, where the conductors are drawn for another reason.
proc via::cuts {kind x y count direction} {
    set tiles [tiles $kind $x $y $count $direction]
    foreach tile $tiles {
        shape::fill $kind $tile
    }
    return $tiles
}
