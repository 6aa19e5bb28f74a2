namespace eval block_hooks {}

# Status and printed lines of openroad on the small block of
# tests/cases/block_check_synthesis.txt, marked by block/keep.tcl, then
# BODY, in the run folder NAME. ENVIRONMENT sets variables for the run.
proc block_hooks::run_body {name body {environment {}}} {
    global env root
    if {![info exists env(FLOW_HOME)]} {
        error "FLOW_HOME is not set; it names the ORFS flow folder"
    }
    set platform [file join $env(FLOW_HOME) platforms sky130hd]
    set folder [run_folder block_hooks_$name]
    set script [file join $folder hook.tcl]
    set file [open $script w]
    foreach path [list [file join $platform lef sky130_fd_sc_hd.tlef] [file join $platform lef sky130_fd_sc_hd_merged.lef] \
            [file join $root lef vuvia_site.lef] {*}[lsort [glob -directory [file join $root lef] pg_*.lef]]] {
        puts $file [list read_lef $path]
    }
    puts $file [list read_liberty [file join $platform lib sky130_fd_sc_hd__tt_025C_1v80.lib]]
    puts $file [list read_liberty [file join $root lib vuvia__tt_025C_1v80.lib]]
    puts $file [list read_def [file join $root tests cases block_check_synthesis.txt]]
    puts $file [list source [file join $root block keep.tcl]]
    puts $file {
        proc marked {} {
            return [llength [lmap net [[ord::get_db_block] getNets] {expr {[$net isDoNotTouch] ? $net : [continue]}}]]
        }
        proc marked_instances {} {
            return [llength [lmap inst [[ord::get_db_block] getInsts] {expr {[$inst isDoNotTouch] ? $inst : [continue]}}]]
        }
    }
    puts $file $body
    close $file
    set saved {}
    foreach {variable value} $environment {
        if {[info exists env($variable)]} {
            dict set saved $variable $env($variable)
        }
        if {$value eq "-"} {
            unset -nocomplain env($variable)
        } else {
            set env($variable) $value
        }
    }
    try {
        lassign [run $folder openroad -no_init -no_splash -exit $script] status output
    } finally {
        foreach {variable value} $environment {
            unset -nocomplain env($variable)
            if {[dict exists $saved $variable]} {
                set env($variable) [dict get $saved $variable]
            }
        }
    }
    return [list $status [lsearch -all -inline -regexp [split $output \n] {^(seen|antenna|dont_use|Error):? }]]
}

# Antenna repair

# A stand-in for OpenROAD's repair_antennas that reports the marks it sees
set block_hooks::stand_in {
    rename repair_antennas {}
    proc repair_antennas {args} {
        puts "seen: [marked] marked nets, [marked_instances] marked instances, arguments {$args}"
        if {$args eq "-fail"} {
            error "repair failed"
        }
        return 1
    }
}

test block_antenna_lifts_the_net_marks_for_the_repair_only {
    set body $block_hooks::stand_in
    append body [list source [file join $root block antenna.tcl]] \n {
        puts "seen: [marked] marked nets before"
        puts "seen: repair_antennas returned [repair_antennas -iterations 3]"
        puts "seen: [marked] marked nets, [marked_instances] marked instances after"
    }
    expect [block_hooks::run_body lifted $body] [list 0 [list \
        "seen: 3 marked nets before" \
        "antenna: 3 dont_touch nets open to antenna repair" \
        "seen: 0 marked nets, 2 marked instances, arguments {-iterations 3}" \
        "seen: repair_antennas returned 1" \
        "seen: 3 marked nets, 2 marked instances after"]]
}

test block_antenna_sets_the_marks_again_after_a_failed_repair {
    set body $block_hooks::stand_in
    append body [list source [file join $root block antenna.tcl]] \n {
        catch {repair_antennas -fail} message
        puts "seen: $message"
        puts "seen: [marked] marked nets after"
    }
    expect [block_hooks::run_body failed $body] [list 0 [list \
        "antenna: 3 dont_touch nets open to antenna repair" \
        "seen: 0 marked nets, 2 marked instances, arguments {-fail}" \
        "seen: repair failed" \
        "seen: 3 marked nets after"]]
}

# ORFS sources the hook once a stage, and a second source must not wrap twice.
test block_antenna_wraps_the_repair_once {
    set body $block_hooks::stand_in
    append body [list source [file join $root block antenna.tcl]] \n [list source [file join $root block antenna.tcl]] \n {
        repair_antennas
    }
    expect [block_hooks::run_body twice $body] [list 0 [list \
        "antenna: 3 dont_touch nets open to antenna repair" \
        "seen: 0 marked nets, 2 marked instances, arguments {}"]]
}

# Configurations at floorplan

set block_hooks::dont_use_body {
    source $::env(HOOK)
    with_output_to_variable report {report_dont_use}
    foreach line [split $report \n] {
        if {[regexp {pg_\w+} $line cell]} {
            puts "seen: $cell is dont_use"
        }
    }
}

test block_dont_use_applies_the_list_at_floorplan {
    global root
    lassign [block_hooks::run_body applied $block_hooks::dont_use_body \
        [list HOOK [file join $root block dont_use.tcl] DONT_USE_CELLS "pg_nand2_1_s1 pg_nand2_1_s0"]] status lines
    expect $status 0
    expect [lrange $lines 0 0] [list "dont_use: the 2 names of DONT_USE_CELLS apply before the floorplan's repair_timing"]
    expect [lsort [lrange $lines 1 end]] [list "seen: pg_nand2_1_s0 is dont_use" "seen: pg_nand2_1_s1 is dont_use"]
}

test block_dont_use_reads_patterns {
    global root
    lassign [block_hooks::run_body patterns $block_hooks::dont_use_body \
        [list HOOK [file join $root block dont_use.tcl] DONT_USE_CELLS "pg_nand2_1_*"]] status lines
    expect $status 0
    expect [lsort [lrange $lines 1 end]] [list "seen: pg_nand2_1_s0 is dont_use" "seen: pg_nand2_1_s1 is dont_use" \
        "seen: pg_nand2_1_s2 is dont_use"]
}

test block_dont_use_refuses_a_pg_master_left_out {
    global root
    lassign [block_hooks::run_body left_out $block_hooks::dont_use_body \
        [list HOOK [file join $root block dont_use.tcl] DONT_USE_CELLS "pg_nand2_1_s0 sky130_fd_sc_hd__buf_2"]] status lines
    expect $status 1
    expect [regsub {^Error: \S+ \d+ } [lindex $lines end] {}] "dont_use: DONT_USE_CELLS leaves out pg_nand2_1_s1,\
        which the resizer could turn into another configuration"
}

test block_dont_use_refuses_an_unset_list {
    global root
    lassign [block_hooks::run_body unset $block_hooks::dont_use_body \
        [list HOOK [file join $root block dont_use.tcl] DONT_USE_CELLS -]] status lines
    expect $status 1
    expect [regsub {^Error: \S+ \d+ } [lindex $lines end] {}] "dont_use: DONT_USE_CELLS is not set; it must name every pg cell of the block"
}
