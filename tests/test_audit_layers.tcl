source [file join $root audit cuts.tcl]

namespace eval audit_layers_test {
    variable case [file join $::root tests cases audit_layers_cuts.mag]
    # Each cut layer of the audit and the GDS layer of its cuts in the
    # kit's layer map
    variable gds_layers {licon {66 44} mcon {67 44} via {68 44}}
    # Each cut layer's squares-grid line in the vuvia style, and the same
    # line with a wider space between cuts
    variable squares {
        licon {{  squares-grid 0 170 170} {  squares-grid 0 170 200}}
        mcon  {{  squares-grid 0 170 190} {  squares-grid 0 170 230}}
        via   {{  squares-grid 55 150 170} {  squares-grid 55 150 210}}
    }
    # One box of each cut layer
    variable sample {
        licon {{0.000 0.000 0.170 0.170}}
        mcon  {{1.000 0.000 1.170 0.170}}
        via   {{2.000 0.000 2.150 0.150}}
    }
}

# Boxes {x1 y1 x2 y2} in um of the output of tests/gds_boxes.py
proc audit_layers_test::gds_boxes {output} {
    set lines [split [string trim $output] \n]
    set boxes {}
    foreach line [lrange $lines 0 end-1] {
        if {![regexp {^box (-?\d+\.\d{3}) (-?\d+\.\d{3}) (-?\d+\.\d{3}) (-?\d+\.\d{3})$} $line -> x1 y1 x2 y2]} {
            error "gds_boxes.py printed '$line'"
        }
        lappend boxes [list $x1 $y1 $x2 $y2]
    }
    if {![regexp {^count (\d+)$} [lindex $lines end] -> count] || $count != [llength $boxes]} {
        error "gds_boxes.py ended with '[lindex $lines end]', not the count of its [llength $boxes] boxes"
    }
    return $boxes
}

# Cut boxes of each cut layer in the GDS that Magic writes of the case
# with the kit's GDS style, drawn once
proc audit_layers_test::gds {} {
    variable case
    variable gds_layers
    variable gds_cuts
    if {![info exists gds_cuts]} {
        set folder [run_folder audit_layers_gds]
        set name [file rootname [file tail $case]]
        set script [file join $folder gds.tcl]
        set file [open $script w]
        puts $file [list load [file rootname $case]]
        puts $file [list gds write $name.gds]
        puts $file {quit -noprompt}
        close $file
        lassign [magic $folder $script] status output
        if {$status != 0 || ![file exists [file join $folder $name.gds]]} {
            error "Magic wrote no GDS of $name: $output"
        }
        set cuts {}
        dict for {cut layer} $gds_layers {
            lassign [python $folder [file join $::root tests gds_boxes.py] $name.gds $name {*}$layer] status output
            if {$status != 0} {
                error "gds_boxes.py: $output"
            }
            dict set cuts $cut [gds_boxes $output]
        }
        set gds_cuts $cuts
    }
    return $gds_cuts
}

# The tech file of audit/cuts.tcl, derived once from the kit's
proc audit_layers_test::derived {} {
    variable derived_tech
    if {![info exists derived_tech]} {
        set lines [tech::read [tech::kit_path]]
        set derived_tech [cuts::derive $lines [cuts::conductor_types $lines] [run_folder audit_layers_tech]]
    }
    return $derived_tech
}

# Cut boxes in um of each cut layer that audit/cuts.tcl reads from the CIF
# that Magic writes of the case with the tech file TECH, in run folder NAME
proc audit_layers_test::cif {name tech} {
    variable case
    variable gds_layers
    set shapes [cuts::shapes [run_folder $name] $tech [list $case]]
    lassign [dict get $shapes [file rootname [file tail $case]]] boxes
    set cuts {}
    foreach cut [dict keys $gds_layers] {
        set found {}
        if {[dict exists $boxes $cut]} {
            set found [dict get $boxes $cut]
        }
        dict set cuts $cut [lmap box $found {
            lmap value $box {format %.3f [expr {$value / 1000.0}]}
        }]
    }
    return $cuts
}

# Count of the cuts of each layer where the CIF boxes CIF equal the GDS
# boxes GDS box for box; a layer without cuts cannot show it.
proc audit_layers_test::compare {cif gds} {
    variable gds_layers
    set counts {}
    dict for {cut layer} $gds_layers {
        foreach {side boxes} [list CIF $cif GDS $gds] {
            if {![dict exists $boxes $cut]} {
                error "the $side holds no layer $cut"
            }
        }
        set from_cif [lsort [dict get $cif $cut]]
        set from_gds [lsort [dict get $gds $cut]]
        if {![llength $from_cif] && ![llength $from_gds]} {
            error "neither the CIF nor the GDS holds a $cut cut"
        }
        if {$from_cif ne $from_gds} {
            error "the vuvia $cut boxes {$from_cif} differ from the GDS [join $layer /] boxes {$from_gds}"
        }
        lappend counts $cut [llength $from_cif]
    }
    return $counts
}

# A copy of the derived tech file with TO for FROM, which it must hold once
proc audit_layers_test::altered {from to path} {
    set derived [derived]
    set file [open $derived]
    set text [read $file]
    close $file
    set first [string first "\n$from\n" $text]
    if {$first < 0 || $first != [string last "\n$from\n" $text]} {
        error "the derived tech file does not hold '$from' once"
    }
    return [edited_copy $derived [list "\n$from\n" "\n$to\n"] $path]
}

test audit_layers_vuvia_cuts_are_magic_gds_cuts {
    set cif [audit_layers_test::cif audit_layers_cif [audit_layers_test::derived]]
    # Three licons on the ndiff, two on the poly and three on the tap
    expect [audit_layers_test::compare $cif [audit_layers_test::gds]] {licon 8 mcon 3 via 6}
}

namespace eval audit_layers_test {
    dict for {cut lines} $squares {
        test audit_layers_other_${cut}_squares_differ [list apply {{cut from to} {
            set folder [run_folder audit_layers_tech_$cut]
            set tech [audit_layers_test::altered $from $to [file join $folder vuvia_cuts.tech]]
            set cif [audit_layers_test::cif audit_layers_cif_$cut $tech]
            set message [refusal {audit_layers_test::compare $cif [audit_layers_test::gds]}]
            if {![string match "the vuvia $cut boxes *" $message]} {
                error "the comparison failed for another reason: $message"
            }
        }} $cut {*}$lines]
    }
}

# The comparison on boxes

# Refusals of the comparison of FIRST with SECOND and of SECOND with FIRST,
# each to match PATTERN
proc audit_layers_test::refused_both_ways {first second pattern} {
    foreach {cif gds} [list $first $second $second $first] {
        set message [refusal {compare $cif $gds}]
        if {![string match $pattern $message]} {
            error "the message '$message' does not match '$pattern'"
        }
    }
}

test audit_layers_compare_passes_equal_boxes {
    set sample $audit_layers_test::sample
    expect [audit_layers_test::compare $sample $sample] {licon 1 mcon 1 via 1}
}

test audit_layers_compare_refuses_a_box_on_one_side {
    set sample $audit_layers_test::sample
    audit_layers_test::refused_both_ways $sample \
        [dict replace $sample mcon {{1.000 0.000 1.170 0.170} {1.360 0.000 1.530 0.170}}] \
        "the vuvia mcon boxes *differ from the GDS 67/44 boxes*"
}

test audit_layers_compare_refuses_a_moved_box {
    set sample $audit_layers_test::sample
    audit_layers_test::refused_both_ways $sample [dict replace $sample via {{2.005 0.000 2.155 0.150}}] \
        "the vuvia via boxes *differ from the GDS 68/44 boxes*"
}

test audit_layers_compare_refuses_a_layer_without_cuts {
    set sample $audit_layers_test::sample
    set none [dict replace $sample mcon {}]
    expect [refusal {audit_layers_test::compare $none $none}] "neither the CIF nor the GDS holds a mcon cut"
    expect [refusal {audit_layers_test::compare [dict remove $sample via] $sample}] "the CIF holds no layer via"
    expect [refusal {audit_layers_test::compare $sample [dict remove $sample licon]}] "the GDS holds no layer licon"
}

test audit_layers_gds_boxes_refuses_garbled_output {
    expect [audit_layers_test::gds_boxes "box 0.000 0.000 0.170 0.170\ncount 1"] {{0.000 0.000 0.170 0.170}}
    foreach {output expected} {
        "box 0.000 0.000 0.170\ncount 1" "gds_boxes.py printed 'box 0.000 0.000 0.170'"
        "box 0.000 0.000 0.170 0.170" "gds_boxes.py ended with 'box 0.000 0.000 0.170 0.170', not the count of its 0 boxes"
        "box 0.000 0.000 0.170 0.170\ncount 2" "gds_boxes.py ended with 'count 2', not the count of its 1 boxes"
        "" "gds_boxes.py ended with '', not the count of its 0 boxes"
    } {
        expect [refusal [list audit_layers_test::gds_boxes $output]] $expected
    }
}

test audit_layers_missing_gds_fails {
    set folder [run_folder audit_layers_missing_gds]
    lassign [python $folder [file join $root tests gds_boxes.py] nolayout.gds nolayout 66 44] status output
    if {$status == 0} {
        error "gds_boxes.py read a GDS file that is not there: $output"
    }
}
