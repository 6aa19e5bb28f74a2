namespace eval runner_test {}

proc runner_test::run_cases {name} {
    set cases [file join $::root tests cases $name]
    return [run $cases [info nameofexecutable] [file join $::root tests run.tcl] $cases]
}

test runner_reports_each_outcome {
    lassign [runner_test::run_cases runner] status output
    expect $status 1
    expect [split $output \n] [list \
        "FAIL misses: the line 'no_reason' gives no reason" \
        "FAIL test_garbled.tcl: could not be loaded: missing close-brace" \
        "pass passes" \
        "FAIL fails: broken" \
        "miss listed_fails: known breakage" \
        "FAIL listed_passes: listed as a miss but passes: remove it from tests/misses" \
        "FAIL not_defined: listed in tests/misses but no such test" \
        "1 passed, 5 failed"]
}

test runner_passes_with_a_miss {
    lassign [runner_test::run_cases runner_clean] status output
    expect $status 0
    expect [split $output \n] [list \
        "pass passes" \
        "miss listed_fails: known breakage" \
        "1 passed, 0 failed"]
}

# Two runs one after the other each make their folder under a root of their
# own, and a passing run deletes its root.
test runner_folders_apart {
    set folders {}
    foreach run {first second} {
        lassign [runner_test::run_cases runner_folder] status output
        set lines [split $output \n]
        expect [list $status {*}[lrange $lines 1 end]] [list 0 "pass folder" "1 passed, 0 failed"]
        set folder [lindex $lines 0]
        set run_root [file dirname $folder]
        expect [file dirname $run_root] [file join $::root build tests]
        if {![regexp {^run-\d+$} [file tail $run_root]]} {
            error "the $run run's root $run_root is not named run-PID"
        }
        if {[file exists $run_root]} {
            error "the $run run passed but left $run_root"
        }
        lappend folders $folder
    }
    if {[lindex $folders 0] eq [lindex $folders 1]} {
        error "both runs used [lindex $folders 0]"
    }
}

# A failing run keeps its root and names it. The test deletes that root
# once it has read it, as the run it belongs to has ended.
test runner_keeps_the_root_of_a_failing_run {
    lassign [runner_test::run_cases runner_kept] status output
    set lines [split $output \n]
    if {![regexp {^run folders kept in (.+/run-\d+)$} [lindex $lines 1] -> kept]
            || [file dirname $kept] ne [file join $::root build tests]} {
        error "the run names no root of its own under build/tests: $output"
    }
    set sample [file isdirectory [file join $kept sample]]
    file delete -force $kept
    expect [list $status $lines] [list 1 [list "FAIL kept: broken" "run folders kept in $kept" "0 passed, 1 failed"]]
    expect $sample 1
}
