# Run in Magic by tests/test_audit_rules.tcl, which reads the "result"
# lines. Each case is a cell of its own, saved as a .mag file in the run
# folder. Every row of the relaxed table is drawn at our value (at), one
# grid step under it (past) and at the kit's value (kit), with every other
# distance of the case at our value or more.

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach source {rules/relaxed.tcl pcells/shapes.tcl} {
    source [file join $root $source]
}

namespace eval cases {
    # Shapes {layer x1 y1 x2 y2} of each row's case with the distance under
    # test as d, in um.
    variable rows {
        poly.2 {
            {poly 0 0 0.15 1.0}
            {poly {0.15 + $d} 0 {0.30 + $d} 1.0}
        }
        poly.4 {
            {ndiff 0 0 0.5 0.5}
            {poly {0.5 + $d} 0 {0.65 + $d} 0.5}
        }
        poly.7 {
            {ndiff 0 0 {$d + 0.15 + 0.27} 0.65}
            {poly $d -0.15 {$d + 0.15} 0.80}
        }
        poly.8 {
            {ndiff 0 0 0.69 0.65}
            {poly 0.27 -0.15 0.42 {0.65 + $d}}
        }
        licon.2 {
            {ndiff 0 0 0.29 {0.46 + $d}}
            {ndiffc 0.06 0.06 0.23 0.23}
            {ndiffc 0.06 {0.23 + $d} 0.23 {0.40 + $d}}
            {locali 0.06 0.23 0.23 {0.23 + $d}}
        }
        licon.5a {
            {ndiff 0 0 {$d + 0.23} 0.29}
            {ndiffc $d 0.06 {$d + 0.17} 0.23}
        }
        licon.8 {
            {poly -0.10 {-$d} 0.27 0.23}
            {polycont 0 0 0.17 0.17}
        }
        licon.8a {
            {poly {-$d} -0.06 {0.17 + $d} 0.23}
            {polycont 0 0 0.17 0.17}
        }
        licon.11 {
            {ndiff 0 0 {0.23 + $d + 0.15 + 0.27} 0.65}
            {ndiffc 0.06 0.24 0.23 0.41}
            {poly {0.23 + $d} -0.15 {0.38 + $d} 0.80}
        }
        licon.14 {
            {poly -0.06 -0.10 0.23 0.27}
            {polycont 0 0 0.17 0.17}
            {ndiff {0.17 + $d} -0.20 {0.67 + $d} 0.37}
        }
        difftap.3 {
            {ndiff 0 0 0.5 0.5}
            {ndiff {0.5 + $d} 0 {1.0 + $d} 0.5}
        }
        difftap.8 {
            {nwell 0 0 {$d + 0.7} 0.9}
            {pdiff $d 0.2 {$d + 0.5} 0.7}
        }
        li.3 {
            {locali 0 0 0.17 0.5}
            {locali {0.17 + $d} 0 {0.34 + $d} 0.5}
        }
        ct.2 {
            {metal1 -0.06 -0.06 0.23 {0.40 + $d}}
            {viali 0 0 0.17 0.17}
            {viali 0 {0.17 + $d} 0.17 {0.34 + $d}}
            {locali 0 0.17 0.17 {0.17 + $d}}
        }
        m1.2 {
            {metal1 0 0 0.14 0.5}
            {metal1 {0.14 + $d} 0 {0.28 + $d} 0.5}
        }
        m1.4 {
            {metal1 {-$d} -0.06 0.23 0.23}
            {viali 0 0 0.17 0.17}
        }
        via.2 {
            {metal1 -0.03 -0.03 0.29 {0.44 + $d}}
            {metal2 -0.03 -0.03 0.29 {0.44 + $d}}
            {via1 0 0 0.26 0.26}
            {via1 0 {0.15 + $d} 0.26 {0.41 + $d}}
        }
        via.4a {
            {metal1 {0.055 - $d} -0.03 0.29 0.29}
            {metal2 -0.03 -0.03 0.29 0.29}
            {via1 0 0 0.26 0.26}
        }
    }
    # A metal2 frame that no row checks, so that every marker of a case
    # lies inside the cell's bounding box.
    variable frame {metal2 -1.0 -1.0 2.0 2.0}
    # Further cases. The contact areas are the R5 cases, whose cuts Magic
    # writes at the kit's spacing. The corner cases are named by their
    # offsets in x and y, corner to corner, in nm. The pFETs are the
    # header's pfet_01v8_hvt and the logic's pfet_01v8 with 0.265 um of
    # diffusion past the gate, and an hvt channel 0.195 um inside a notch
    # of the nwell 0.05 um wide, whose corners are 0.201 um from the
    # diffusion beside the channel. A case named _framed is drawn in the
    # frame.
    variable extras {
        licon_2_area {
            {ndiff 0 0 0.29 0.63}
            {ndiffc 0.06 0.06 0.23 0.57}
        }
        ct_2_area {
            {metal1 -0.06 -0.06 0.23 0.59}
            {viali 0 0 0.17 0.53}
        }
        via_2_area {
            {metal1 -0.03 -0.03 0.29 0.61}
            {metal2 -0.03 -0.03 0.29 0.61}
            {via1 0 0 0.26 0.58}
        }
        li_3_corner_x130_y190 {
            {locali 0 0 0.17 0.17}
            {locali 0.30 0.36 0.47 0.53}
        }
        li_3_corner_x190_y130 {
            {locali 0 0 0.17 0.17}
            {locali 0.36 0.30 0.53 0.47}
        }
        li_3_corner_x140_y140 {
            {locali 0 0 0.17 0.17}
            {locali 0.31 0.31 0.48 0.48}
        }
        li_3_corner_x195_y040 {
            {locali 0 0 0.17 0.17}
            {locali 0.365 0.21 0.535 0.38}
        }
        licon_2_corner_x140_y140 {
            {ndiff 0 0 0.60 0.60}
            {ndiffc 0.06 0.06 0.23 0.23}
            {ndiffc 0.37 0.37 0.54 0.54}
            {locali 0.06 0.06 0.54 0.23}
            {locali 0.37 0.06 0.54 0.54}
        }
        poly_7_hvt_past_framed {
            {nwell -0.20 -0.20 0.885 0.85}
            {pdiff 0 0 0.685 0.65}
            {poly 0.265 -0.15 0.415 0.80}
            {pmoshvt 0.265 0 0.415 0.65}
        }
        poly_7_pfet_past_framed {
            {nwell -0.20 -0.20 0.885 0.85}
            {pdiff 0 0 0.685 0.65}
            {poly 0.265 -0.15 0.415 0.80}
        }
        difftap_8_hvt_channel_framed {
            {nwell -0.20 -0.20 0.32 0.85}
            {nwell 0.32 -0.195 0.37 0.85}
            {nwell 0.37 -0.20 0.89 0.85}
            {pdiff 0 0 0.69 0.65}
            {poly 0.27 -0.15 0.42 0.80}
            {pmoshvt 0.27 0 0.42 0.65}
        }
        licon_2_corner_x130_y130 {
            {ndiff 0 0 0.59 0.59}
            {ndiffc 0.06 0.06 0.23 0.23}
            {ndiffc 0.36 0.36 0.53 0.53}
            {locali 0.06 0.06 0.53 0.23}
            {locali 0.36 0.06 0.53 0.53}
        }
    }
}

# A cell NAME of SHAPES with d at DISTANCE, saved in the working folder.
# Every case sits 0.005 um off the origin, so that Magic writes it at
# magscale 1 2 as it writes the built cells.
proc cases::draw {name shapes distance {origin 0.005}} {
    set d $distance
    load $name
    foreach shape $shapes {
        set values [lmap value [lrange $shape 1 4] {expr {[expr $value] + $origin}}]
        shape::paint [lindex $shape 0] {*}$values
    }
    save $name
    puts "result case $name"
}

proc cases::name {rule kind} {
    return [string map {. _} $rule]_$kind
}

proc cases::all {} {
    variable rows
    variable extras
    variable frame
    foreach rule [relaxed::rules] {
        if {![dict exists $rows $rule]} {
            error "no case drawn for row $rule"
        }
        set shapes [dict get $rows $rule]
        set ours [relaxed::value $rule]
        set past [expr {$ours - 0.005}]
        foreach kind {at past kit} distance [list $ours $past [relaxed::kit $rule]] {
            draw [name $rule $kind] $shapes $distance
        }
        draw [name $rule past_framed] [linsert $shapes end $frame] $past
    }
    dict for {name shapes} $extras {
        if {[string match *_framed $name]} {
            lappend shapes $frame
        }
        draw $name $shapes 0
    }
    # At the origin, every coordinate is on the 0.01 um grid, so Magic
    # writes this case without magscale.
    draw licon_2_kit_lambda [dict get $rows licon.2] [relaxed::kit licon.2] 0
}

if {[catch cases::all message]} {
    puts "result error [list $message]"
} else {
    puts "result done"
}
quit -noprompt
