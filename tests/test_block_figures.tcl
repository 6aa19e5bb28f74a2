namespace eval block_figures {}

# The good case laid out as ORFS lays out its work folder, in a fresh run folder
proc block_figures::case {name} {
    set cases [file join $::root tests cases block_figures]
    set folder [run_folder block_figures_$name]
    set logs [logs $folder]
    set results [file join $folder results sky130hd vuvia_demo base]
    file mkdir $logs $results
    file copy [file join $cases 6_report.json] [file join $cases 5_2_route.json] $logs
    file copy [file join $cases components.txt] [file join $results 6_final.def]
    set file [open [file join $cases floorplan.txt]]
    set floorplan [read $file]
    close $file
    set file [open [file join $cases elapsed.txt]]
    set lines [split [string trim [read $file]] \n]
    close $file
    foreach line $lines {
        lassign $line step time
        set file [open [file join $logs $step.log] w]
        if {$step eq "2_1_floorplan"} {
            puts -nonewline $file $floorplan
        }
        puts $file "Elapsed time: $time\[h:\]min:sec. CPU time: user 0.10 sys 0.01 (99%). Peak memory: 32000KB."
        close $file
    }
    return $folder
}

proc block_figures::logs {folder} {
    return [file join $folder logs sky130hd vuvia_demo base]
}

proc block_figures::edit {path from to} {
    set file [open $path]
    set text [read $file]
    close $file
    if {[string first $from $text] < 0} {
        error "no '$from' in $path"
    }
    set file [open $path w]
    puts -nonewline $file [string map [list $from $to] $text]
    close $file
}

proc block_figures::figures {folder} {
    return [run $folder [info nameofexecutable] [file join $::root block figures.tcl] $folder]
}

# The refusal of a case: exit status 1 and a message matching PATTERN
proc block_figures::refused {folder pattern} {
    lassign [figures $folder] status output
    expect $status 1
    if {![string match $pattern $output]} {
        error "message {$output} does not match {$pattern}"
    }
}

test block_figures_good {
    set folder [block_figures::case good]
    lassign [block_figures::figures $folder] status output
    expect $status 0
    expect [split $output \n] [list \
        "die                      50.00 x 40.00 um" \
        "core                     40.00 x 30.00 um" \
        "utilisation              45.7 %, fill left out" \
        "cells" \
        "  pg_nand2_1_s0              2" \
        "  pg_nand2_1_s1              1" \
        "  pg_sleeptie_1              1" \
        "  hd flip-flops              2" \
        "  hd logic                   1" \
        "  isolation                  1" \
        "  buffers and inverters      2" \
        "  antenna diodes             1" \
        "  taps                       2" \
        "  fill                       3" \
        "wire length              1234 um" \
        "setup slack              -0.250 ns" \
        "hold slack               0.125 ns" \
        "run time" \
        "  synth                    0.6 s" \
        "  floorplan                4.0 s" \
        "  place                   20.0 s" \
        "  cts                     62.5 s" \
        "  route                   31.0 s" \
        "  finish                  10.0 s" \
        "  total                  128.1 s"]
}

test block_figures_missing_route_metrics {
    set folder [block_figures::case missing_route]
    file delete [file join [block_figures::logs $folder] 5_2_route.json]
    block_figures::refused $folder "figures: no */5_2_route.json"
}

test block_figures_missing_stage_log {
    set folder [block_figures::case missing_stage]
    file delete [file join [block_figures::logs $folder] 4_1_cts.log]
    block_figures::refused $folder "figures: no */4_1_cts.log"
}

test block_figures_garbled_report {
    set folder [block_figures::case garbled_report]
    file copy -force [file join $root tests cases block_figures_garbled_report.json] \
        [file join [block_figures::logs $folder] 6_report.json]
    block_figures::refused $folder "figures: unparsed line in */6_report.json: finish__design__instance__count: 12,"
}

test block_figures_wire_length_not_a_number {
    set folder [block_figures::case wire_length]
    block_figures::edit [file join [block_figures::logs $folder] 5_2_route.json] 1234 {"N/A"}
    block_figures::refused $folder "figures: detailedroute__route__wirelength in */5_2_route.json is 'N/A', not a number"
}

test block_figures_missing_core_line {
    set folder [block_figures::case missing_core]
    block_figures::edit [file join [block_figures::logs $folder] 2_1_floorplan.log] "IFP-0101" "IFP-0199"
    block_figures::refused $folder "figures: 0 IFP-0101 lines in */2_1_floorplan.log, expected one"
}

test block_figures_core_area_within_tolerance {
    set folder [block_figures::case core_within]
    block_figures::edit [file join [block_figures::logs $folder] 6_report.json] \
        {"finish__design__core__area": 1200,} {"finish__design__core__area": 1200.11,}
    expect [lindex [block_figures::figures $folder] 0] 0
}

test block_figures_core_area_above_tolerance {
    set folder [block_figures::case core_above]
    block_figures::edit [file join [block_figures::logs $folder] 6_report.json] \
        {"finish__design__core__area": 1200,} {"finish__design__core__area": 1200.13,}
    block_figures::refused $folder "figures: the core of the floorplan log, 40.000 x 30.000 um, does not make the core area 1200.13 um2 of */6_report.json"
}

test block_figures_core_area_below_tolerance {
    set folder [block_figures::case core_below]
    block_figures::edit [file join [block_figures::logs $folder] 6_report.json] \
        {"finish__design__core__area": 1200,} {"finish__design__core__area": 1199.87,}
    block_figures::refused $folder "figures: the core of the floorplan log, * does not make the core area 1199.87 um2 of *"
}

test block_figures_components_miscounted {
    set folder [block_figures::case components]
    block_figures::edit [file join $folder results sky130hd vuvia_demo base 6_final.def] "COMPONENTS 16 ;" "COMPONENTS 17 ;"
    block_figures::refused $folder "figures: */6_final.def declares 17 components and lists 16"
}

test block_figures_instances_disagree {
    set folder [block_figures::case instances]
    block_figures::edit [file join [block_figures::logs $folder] 6_report.json] \
        {"finish__design__instance__count": 13,} {"finish__design__instance__count": 14,}
    block_figures::refused $folder "figures: */6_final.def holds 13 cells besides fill, */6_report.json counts 14"
}

test block_figures_unknown_master {
    set folder [block_figures::case unknown_master]
    block_figures::edit [file join $folder results sky130hd vuvia_demo base 6_final.def] \
        sky130_fd_sc_hd__xor2_1 nokit__xor2_1
    block_figures::refused $folder "figures: nokit__xor2_1 is of no known kind"
}

test block_figures_missing_hold_slack {
    set folder [block_figures::case missing_hold]
    block_figures::edit [file join [block_figures::logs $folder] 6_report.json] \
        {"finish__timing__hold__ws": 0.125} {"finish__timing__hold__tns": 0}
    block_figures::refused $folder "figures: no finish__timing__hold__ws in */6_report.json"
}

test block_figures_two_elapsed_lines {
    set folder [block_figures::case two_elapsed]
    set path [file join [block_figures::logs $folder] 5_1_grt.log]
    set file [open $path a]
    puts $file "Elapsed time: 0:03.00\[h:\]min:sec. CPU time: user 0.10 sys 0.01 (99%). Peak memory: 32000KB."
    close $file
    block_figures::refused $folder "figures: 2 Elapsed time lines in */5_1_grt.log, expected one"
}
