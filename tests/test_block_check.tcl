namespace eval block_check {
    variable synthesis {}
}

# A database from a DEF case, marked by block/keep.tcl as the flow marks it
proc block_check::database {folder def odb} {
    global env root
    if {![info exists env(FLOW_HOME)]} {
        error "FLOW_HOME is not set; it names the ORFS flow folder"
    }
    set lef [file join $env(FLOW_HOME) platforms sky130hd lef]
    set script [file join $folder build_[file rootname $odb].tcl]
    set file [open $script w]
    foreach path [list [file join $lef sky130_fd_sc_hd.tlef] [file join $lef sky130_fd_sc_hd_merged.lef] \
            [file join $root lef vuvia_site.lef] {*}[lsort [glob -directory [file join $root lef] pg_*.lef]]] {
        puts $file [list read_lef $path]
    }
    puts $file [list read_def $def]
    puts $file [list source [file join $root block keep.tcl]]
    puts $file [list write_db [file join $folder $odb]]
    close $file
    lassign [run $folder openroad -no_init -no_splash -exit $script] status output
    if {$status != 0} {
        error "openroad could not build $odb: [lrange [split $output \n] end-3 end]"
    }
    return [list $status $output]
}

# A run folder with the synthesis database and the final one, after EDITS to the final DEF
proc block_check::case {name edits} {
    variable synthesis
    global root
    if {$synthesis eq ""} {
        set shared [run_folder block_check_synthesis]
        database $shared [file join $root tests cases block_check_synthesis.txt] 1_synth.odb
        set synthesis [file join $shared 1_synth.odb]
    }
    set folder [run_folder block_check_$name]
    file copy $synthesis $folder
    set def [edited_copy [file join $root tests cases block_check_final.txt] $edits [file join $folder 6_final.def]]
    database $folder $def 6_final.odb
    return $folder
}

# Exit status and the check's own lines
proc block_check::check {folder} {
    global env root
    set env(BLOCK_RESULTS) $folder
    set result [run $folder openroad -no_init -no_splash -exit [file join $root block check.tcl]]
    unset env(BLOCK_RESULTS)
    lassign $result status output
    return [list $status [lsearch -all -inline -regexp [split $output \n] {^(check|Error): }]]
}

# Marks

# The dont_touch instances and nets of a database, and what keep.tcl printed
proc block_check::marks {folder odb} {
    set script [file join $folder marks.tcl]
    set file [open $script w]
    puts $file [list read_db [file join $folder $odb]]
    puts $file {
        set block [ord::get_db_block]
        set instances [lmap inst [$block getInsts] {expr {[$inst isDoNotTouch] ? [$inst getName] : [continue]}}]
        set nets [lmap net [$block getNets] {expr {[$net isDoNotTouch] ? [$net getName] : [continue]}}]
        puts "instances: [lsort $instances]"
        puts "nets: [lsort $nets]"
    }
    close $file
    lassign [run $folder openroad -no_init -no_splash -exit $script] status output
    if {$status != 0} {
        error "openroad could not read $odb: [lrange [split $output \n] end-3 end]"
    }
    return [lsearch -all -inline -regexp [split $output \n] {^(instances|nets): }]
}

test block_keep_marks_what_must_not_change {
    global root
    set folder [run_folder block_keep]
    lassign [block_check::database $folder [file join $root tests cases block_keep.txt] keep.odb] - printed
    expect [block_check::marks $folder keep.odb] [list \
        "instances: hold isolation isolation_steady sleep_invert sleep_root tie_invert" \
        "nets: inverted_y sleep sleep_branch sleep_n sleeping_y steady_y tie tie_n tied_inverted_y"]
    expect [lsearch -inline -regexp [split $printed \n] {^keep: }] \
        "keep: dont_touch on 1 sleep tie, 2 isolation cells, 3 sleep buffers, 5 sleep tree nets,\
            the Y nets of the 3 of 5 pg gates that can sleep and 1 other net into isolation cells"
}

test block_check_good {
    lassign [block_check::check [block_check::case good {}]] status lines
    expect $status 0
    expect $lines [list "check: 2 dont_touch instances and 3 nets as written, 0 antenna diodes on those nets, placement legal"]
}

# A diode reads nothing, so it may join a kept net (G2).
test block_check_antenna_diode_on_a_kept_net {
    set folder [block_check::case diode {
        "COMPONENTS 4 ;"
        "COMPONENTS 5 ;\n    - ANTENNA_1 sky130_fd_sc_hd__diode_2 + PLACED ( 10120 2720 ) N ;"
        "( sleeping_s1_0 SLEEP ) ( isolation_s1_0 SLEEP ) + USE SIGNAL ;"
        "( sleeping_s1_0 SLEEP ) ( isolation_s1_0 SLEEP ) ( ANTENNA_1 DIODE ) + USE SIGNAL ;"
    }]
    lassign [block_check::check $folder] status lines
    expect $status 0
    expect $lines [list "check: 2 dont_touch instances and 3 nets as written, 1 antenna diode on those nets, placement legal"]
}

# A buffer named as antenna repair names its diodes is still a load,
# because check.tcl knows a diode by its LEF class.
test block_check_buffer_named_as_a_diode_on_a_kept_net {
    set folder [block_check::case named_diode {
        "COMPONENTS 4 ;"
        "COMPONENTS 5 ;\n    - ANTENNA_1 sky130_fd_sc_hd__buf_1 + PLACED ( 10120 2720 ) N ;"
        "( sleeping_s1_0 SLEEP ) ( isolation_s1_0 SLEEP ) + USE SIGNAL ;"
        "( sleeping_s1_0 SLEEP ) ( isolation_s1_0 SLEEP ) ( ANTENNA_1 A ) + USE SIGNAL ;"
    }]
    lassign [block_check::check $folder] status lines
    expect $status 1
    expect [lindex $lines 0] \
        "check: FAIL net sleep_branch reaches {ANTENNA_1/A isolation_s1_0/SLEEP sleep_root/X sleeping_s1_0/SLEEP},\
            written as {isolation_s1_0/SLEEP sleep_root/X sleeping_s1_0/SLEEP}"
}

# The pg gates are free, so a changed configuration is block/repair.tcl's to find.
test block_check_swapped_isolation_cell {
    set folder [block_check::case swapped {
        "- isolation_s1_0 sky130_fd_sc_hd__lpflow_inputiso0p_1" "- isolation_s1_0 sky130_fd_sc_hd__lpflow_inputiso1p_1"
    }]
    lassign [block_check::check $folder] status lines
    expect $status 1
    expect [lindex $lines 0] \
        "check: FAIL isolation_s1_0 is sky130_fd_sc_hd__lpflow_inputiso1p_1, written as sky130_fd_sc_hd__lpflow_inputiso0p_1"
}

test block_check_buffer_after_sleeping_output {
    set folder [block_check::case rebuffered {
        "COMPONENTS 4 ;"
        "COMPONENTS 5 ;\n    - rebuffer1 sky130_fd_sc_hd__buf_2 + PLACED ( 7820 2720 ) N ;"
        "NETS 7 ;" "NETS 8 ;"
        "- y ( sleeping_s1_0 Y ) ( isolation_s1_0 A ) + USE SIGNAL ;"
        "- y ( sleeping_s1_0 Y ) ( rebuffer1 A ) + USE SIGNAL ;\n    - y_buffered ( rebuffer1 X ) ( isolation_s1_0 A ) + USE SIGNAL ;"
    }]
    lassign [block_check::check $folder] status lines
    expect $status 1
    expect [lrange $lines 0 1] [list \
        "check: FAIL isolation_s1_0 is connected as {A y_buffered SLEEP sleep_branch X isolated},\
            written as {A y SLEEP sleep_branch X isolated}" \
        "check: FAIL net y reaches {rebuffer1/A sleeping_s1_0/Y}, written as {isolation_s1_0/A sleeping_s1_0/Y}"]
}

test block_check_overlap {
    set folder [block_check::case overlap {
        "- sleep_root sky130_fd_sc_hd__buf_2 + PLACED ( 5980 2720 ) N ;"
        "- sleep_root sky130_fd_sc_hd__buf_2 + PLACED ( 4140 2720 ) N ;"
    }]
    lassign [block_check::check $folder] status lines
    expect $status 1
    expect [lindex $lines 0] "check: FAIL check_placement: DPL-0033"
}

test block_check_missing_synthesis {
    set folder [block_check::case missing_synthesis {}]
    file delete [file join $folder 1_synth.odb]
    lassign [block_check::check $folder] status lines
    expect $status 1
    if {![string match "*check: no 1_synth.odb in *" [join $lines]]} {
        error "no refusal in {$lines}"
    }
}

test block_demo_is_generated {
    set folder [run_folder block_demo]
    set netlist [file join $folder demo.v]
    lassign [run $folder [info nameofexecutable] [file join $root block demo.tcl] $netlist] status output
    expect $status 0
    set file [open $netlist]
    set written [read $file]
    close $file
    set file [open [file join $root block demo.v]]
    set committed [read $file]
    close $file
    if {$written ne $committed} {
        error "block/demo.tcl writes another netlist than block/demo.v"
    }
}
