namespace eval fet_test {}

# Result lines of the Magic run of tests/fet_cuts.tcl, run once.
proc fet_test::results {} {
    variable results
    variable folder
    variable log
    if {![info exists results]} {
        set folder [run_folder fet]
        set log [file join $folder magic.log]
        lassign [magic $folder [file join $::root tests fet_cuts.tcl]] status output
        set file [open $log w]
        puts $file $output
        close $file
        if {$status != 0} {
            error "Magic exited with $status; see $log"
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
    if {![dict exists $results columns]} {
        error "Magic printed no columns; see $log"
    }
    return $results
}

test fet_two_licons_per_contacted_column {
    set columns [dict get [fet_test::results] columns]
    lassign [python $fet_test::folder [file join $root tests gds_boxes.py] fet_cuts.gds fet_cuts 66 44] status output
    if {$status != 0} {
        error "gds_boxes.py: $output"
    }
    set counts [lrepeat [llength $columns] 0]
    set total 0
    foreach line [split $output \n] {
        if {[regexp {^box (\S+) \S+ (\S+) \S+$} $line -> left right]} {
            set centre [expr {($left + $right) / 2.0}]
            set index 0
            foreach x $columns {
                if {abs($x - $centre) < 0.001} {
                    break
                }
                incr index
            }
            if {$index == [llength $columns]} {
                error "licon at x $left to $right stands in no column"
            }
            lset counts $index [expr {[lindex $counts $index] + 1}]
            incr total
        } elseif {[regexp {^count (\d+)$} $line -> count]} {
            expect $count $total
        } else {
            error "gds_boxes.py printed '$line'"
        }
    }
    if {![info exists count]} {
        error "gds_boxes.py printed no count"
    }
    expect $counts {2 0 2}
}

test fet_refuses_narrow_contacted_device {
    set results [fet_test::results]
    if {[dict exists $results accepted]} {
        error "W 0.64 um was accepted"
    }
    if {![dict exists $results refused]} {
        error "Magic printed no outcome of W 0.64 um; see $fet_test::log"
    }
    if {![string match "*MN_narrow*" [dict get $results refused]]} {
        error "the refusal names no device: [dict get $results refused]"
    }
}

test fet_refuses_width_off_10nm_grid {
    set results [fet_test::results]
    if {[dict exists $results accepted] && "MH_off_grid" in [dict get $results accepted]} {
        error "W 0.865 um was accepted"
    }
    if {![dict exists $results off_grid]} {
        error "Magic printed no outcome of W 0.865 um; see $fet_test::log"
    }
    if {![string match "*MH_off_grid*10 nm*" [dict get $results off_grid]]} {
        error "the refusal names no device or grid: [dict get $results off_grid]"
    }
}

# The outcome of one fet::row case of tests/fet_cuts.tcl: "accepted" or
# the message of its refusal.
proc fet_test::row {case} {
    set results [fet_test::results]
    if {![dict exists $results $case]} {
        error "Magic printed no outcome of $case; see $fet_test::log"
    }
    set outcome [dict get $results $case]
    if {$outcome eq "accepted"} {
        return accepted
    }
    if {![regexp {^refused (.*)$} $outcome -> message]} {
        error "$case: unparsed outcome '$outcome'"
    }
    return $message
}

# A gate of W 0.65 between contacted columns at 0.3 and 0.8: from 0.45
# it stands 0.065 from the left licons, from 0.5 0.065 from the right.
test fet_row_refuses_gate_past_licon11_left {
    expect [fet_test::row licon11_left_past] \
        "fet: MR_licon11_left_past gate 0 is 0.065 um from the licons of column 0, under licon.11"
}

test fet_row_gate_at_licon11_left {
    expect [fet_test::row licon11_left_at] accepted
}

test fet_row_refuses_gate_past_licon11_right {
    expect [fet_test::row licon11_right_past] \
        "fet: MR_licon11_right_past gate 0 is 0.065 um from the licons of column 1, under licon.11"
}

test fet_row_gate_at_licon11_right {
    expect [fet_test::row licon11_right_at] accepted
}

test fet_row_gate_near_uncontacted_column {
    expect [fet_test::row licon11_uncontacted] accepted
}

# Gates at 0.5 and 1.015 leave 1.015 - 0.65 - 0.27 = 0.095 between the
# narrower gate and the wider finger's diffusion; at 1.02, 0.10.
test fet_row_refuses_step_past_poly4_wider_second {
    expect [fet_test::row poly4_wider_second_past] \
        "fet: MR_poly4_wider_second_past steps from W 0.65 to W 1.0 between gates 0 and 1, 0.095 um from the narrower gate, under poly.4"
}

test fet_row_step_at_poly4_wider_second {
    expect [fet_test::row poly4_wider_second_at] accepted
}

test fet_row_refuses_step_past_poly4_wider_first {
    expect [fet_test::row poly4_wider_first_past] \
        "fet: MR_poly4_wider_first_past steps from W 1.0 to W 0.65 between gates 0 and 1, 0.095 um from the narrower gate, under poly.4"
}

test fet_row_step_at_poly4_wider_first {
    expect [fet_test::row poly4_wider_first_at] accepted
}

test fet_row_refuses_narrow_contacted_column {
    expect [fet_test::row narrow_past] \
        "fet: MR_narrow_past column 0 is 0.64 um wide; a contacted column needs at least 0.65 um for two licons"
}

test fet_row_contacted_column_at_two_licons {
    expect [fet_test::row narrow_at] accepted
}

# Gates at 0.455 and 0.85 over an uncontacted column stand 0.245 apart,
# under poly.2; at 0.855, 0.25.
test fet_row_refuses_gates_past_poly2 {
    expect [fet_test::row poly2_past] \
        "fet: MR_poly2_past gates 0 and 1 stand 0.245 um apart, under poly.2"
}

test fet_row_gates_at_poly2 {
    expect [fet_test::row poly2_at] accepted
}

# A column between W 1.0 and W 0.64 takes the narrower, in either order.
test fet_row_refuses_narrow_second_finger {
    expect [fet_test::row narrow_second] \
        "fet: MR_narrow_second column 1 is 0.64 um wide; a contacted column needs at least 0.65 um for two licons"
}

test fet_row_refuses_narrow_first_finger {
    expect [fet_test::row narrow_first] \
        "fet: MR_narrow_first column 1 is 0.64 um wide; a contacted column needs at least 0.65 um for two licons"
}

# A pMOS row with pg_oai21_1's widths, W 0.7 then 1.0 and 1.0, at the
# pitches the cell had first: the column between the first two fingers is
# 0.7 wide, and the W 1.0 diffusion starts at 1.045, poly.7 left of its
# gate at 1.315.
test fet_row_width_step_drawn {
    set results [fet_test::results]
    foreach key {step_returned step_drawn step_edge} {
        if {![dict exists $results $key]} {
            error "Magic printed no $key; see $fet_test::log"
        }
    }
    expect [dict get $results step_returned] {0.7 0.7 1.0 1.0}
    expect [dict get $results step_drawn] [lmap width [dict get $results step_returned] {format %.3f $width}]
    expect [dict get $results step_edge] {0.700 1.000}
}
