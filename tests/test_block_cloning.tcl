namespace eval block_cloning {}

# The pg lines of tests/cases/block_cloning.tcl run with the repair_timing
# FLAGS in the run folder NAME.
proc block_cloning::pg_lines {name flags} {
    global env
    set folder [run_folder block_cloning_$name]
    set env(ROOT) $::root
    set env(REPAIR_FLAGS) $flags
    try {
        lassign [run $folder openroad -threads 1 -no_init -no_splash -exit \
            [file join $::root tests cases block_cloning.tcl]] status output
    } finally {
        unset env(ROOT) env(REPAIR_FLAGS)
    }
    set last [lrange [split $output \n] end-4 end]
    if {$status != 0} {
        error "openroad with REPAIR_FLAGS '$flags' exited $status: $last"
    }
    if {![regexp -line {^pg_instances \d+$} $output]} {
        error "openroad with REPAIR_FLAGS '$flags' printed no count of pg instances: $last"
    }
    return [lsearch -all -inline -regexp [split $output \n] {^pg_instances? }]
}

# The reason block/config.mk sets SKIP_GATE_CLONING.
test block_cloning_copies_pg_gates_unless_skipped {
    expect [block_cloning::pg_lines default {}] [list \
        "pg_instance pg0 pg_nand2_1_s0" "pg_instance pg1 pg_nand2_1_s0" \
        "pg_instance clone1 pg_nand2_1_s0" "pg_instance clone2 pg_nand2_1_s0" \
        "pg_instances 4"]
    expect [block_cloning::pg_lines skipped -skip_gate_cloning] [list \
        "pg_instance pg0 pg_nand2_1_s0" "pg_instance pg1 pg_nand2_1_s0" \
        "pg_instances 2"]
}
