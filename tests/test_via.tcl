source [file join $root rules relaxed.tcl]

namespace eval via_test {}

# Result lines of the Magic run of tests/via_cuts.tcl, run once.
proc via_test::results {} {
    variable results
    variable folder
    if {![info exists results]} {
        set folder [run_folder via]
        lassign [magic $folder [file join $::root tests via_cuts.tcl]] status output
        if {$status != 0} {
            error "Magic exited with $status: $output"
        }
        set results {}
        foreach line [split $output \n] {
            if {[regexp {^result (\S+) (.*)$} $line -> key value]} {
                dict set results $key $value
            }
        }
    }
    if {[dict exists $results error]} {
        error "Magic script: [dict get $results error]"
    }
    return $results
}

# Cut boxes of one GDS layer as {x1 y1 x2 y2} in um.
proc via_test::cuts {layer datatype} {
    variable folder
    via_test::results
    lassign [python $folder [file join $::root tests gds_boxes.py] via_cuts.gds via_cuts $layer $datatype] status output
    if {$status != 0} {
        error "gds_boxes.py: $output"
    }
    set boxes {}
    foreach line [split $output \n] {
        if {[regexp {^box (.*)$} $line -> box]} {
            lappend boxes $box
        } elseif {![regexp {^count \d+$} $line]} {
            error "gds_boxes.py printed '$line'"
        }
    }
    return $boxes
}

test via_mcon_pair_at_our_spacing {
    set boxes [via_test::cuts 67 44]
    expect [llength $boxes] 2
    lassign $boxes first second
    expect [format %.3f [expr {[lindex $second 1] - [lindex $first 3]}]] [format %.3f [relaxed::value ct.2]]
    lassign [dict get [via_test::results] mcon_upper] x1 y1 x2 y2
    expect [format %.3f [expr {[lindex $first 1] - $y1}]] [format %.3f [relaxed::value m1.4]]
}

test via_via1_pair_at_our_spacing {
    set boxes [via_test::cuts 68 44]
    expect [llength $boxes] 2
    lassign $boxes first second
    expect [format %.3f [expr {[lindex $second 0] - [lindex $first 2]}]] [format %.3f [relaxed::value via.2]]
    expect [format %.3f [expr {[lindex $first 2] - [lindex $first 0]}]] 0.150
}

test via_refuses_one_cut {
    set results [via_test::results]
    if {![dict exists $results refused]} {
        error "a stack of one cut was accepted"
    }
}
