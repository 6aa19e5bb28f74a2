namespace eval fet_test {}

# Result lines of the Magic run of tests/fet_cuts.tcl, run once.
proc fet_test::results {} {
    variable results
    variable folder
    if {![info exists results]} {
        set folder [run_folder fet]
        lassign [magic $folder [file join $::root tests fet_cuts.tcl]] status output
        set file [open [file join $folder magic.log] w]
        puts $file $output
        close $file
        if {$status != 0} {
            error "Magic exited with $status; see build/tests/fet/magic.log"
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
        error "Magic printed no columns; see build/tests/fet/magic.log"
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
        error "Magic printed no outcome of W 0.64 um; see build/tests/fet/magic.log"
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
        error "Magic printed no outcome of W 0.865 um; see build/tests/fet/magic.log"
    }
    if {![string match "*MH_off_grid*10 nm*" [dict get $results off_grid]]} {
        error "the refusal names no device or grid: [dict get $results off_grid]"
    }
}
