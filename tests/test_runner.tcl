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
