# Pin labels and ports in hd order with SLEEP added.

namespace eval label {}

proc label::order {inputs} {
    return [concat $inputs {SLEEP VGND VNB VPB VPWR Y}]
}

proc label::kind {pin} {
    switch -- $pin {
        VGND {return {ground bidirectional}}
        VNB {return {ground bidirectional}}
        VPWR {return {power bidirectional}}
        VPB {return {power bidirectional}}
        Y {return {signal output}}
        LO {return {signal output}}
        default {return {signal input}}
    }
}

proc label::pin {pin layer rectangle index} {
    lassign [kind $pin] use class
    box {*}[lmap value $rectangle {shape::um $value}]
    label $pin FreeSans 0.1um 0 0 0 c $layer
    port make $index
    port use $use
    port class $class
}

# VGND on both met1 rails at the edges, VPWR on the middle one
proc label::rails {width ground power} {
    set half [expr {$frame::rail / 2.0}]
    foreach y [list 0 $frame::height] {
        label::pin VGND metal1 [list 0 [expr {$y - $half}] $width [expr {$y + $half}]] $ground
    }
    set middle [expr {$frame::height / 2.0}]
    label::pin VPWR metal1 [list 0 [expr {$middle - $half}] $width [expr {$middle + $half}]] $power
}

# pins: {name rectangle} for the inputs, Y and SLEEP on li1.
proc label::cell {inputs pins width} {
    set order [order $inputs]
    set tag 0.17
    foreach pin [concat $inputs {SLEEP Y}] {
        label::pin $pin li [dict get $pins $pin] [expr {[lsearch $order $pin] + 1}]
    }
    rails $width [expr {[lsearch $order VGND] + 1}] [expr {[lsearch $order VPWR] + 1}]
    set middle [expr {$frame::height / 2.0}]
    label::pin VPB nwell [list 0.14 [expr {$middle - $tag / 2}] [expr {0.14 + $tag}] [expr {$middle + $tag / 2}]] \
        [expr {[lsearch $order VPB] + 1}]
    label::pin VNB pwell [list 0.14 [expr {-$tag / 2}] [expr {0.14 + $tag}] [expr {$tag / 2}]] \
        [expr {[lsearch $order VNB] + 1}]
}

# The tie cell's pins: its taps join VPB to VPWR and VNB to VGND, so it has
# no well pins, as hd's tap cells have none.
proc label::tie {output pin width} {
    rails $width 1 2
    label::pin $output li $pin 3
}
