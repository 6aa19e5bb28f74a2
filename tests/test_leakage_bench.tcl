source [file join $root char toml.tcl]

namespace eval leakage_bench_test {}

# Exit status and output of benches/leakage.tcl writing OUTPUT.
proc leakage_bench_test::generate {folder output args} {
    return [run $folder [info nameofexecutable] [file join $::root benches leakage.tcl] $output {*}$args]
}

# The functions of the library in the order of signoff/vuvia.toml.
proc leakage_bench_test::functions {} {
    set configuration [toml::read [file join $::root signoff vuvia.toml]]
    set functions {}
    foreach cell [dict get $configuration library cells] {
        if {[regexp {^(.*)_s0$} $cell -> function]} {
            lappend functions $function
        }
    }
    if {![llength $functions]} {
        error "signoff/vuvia.toml lists no S0 cell"
    }
    return $functions
}

test leakage_bench_deck_is_generated {
    set folder [run_folder leakage_bench]
    set descriptions [lmap function [leakage_bench_test::functions] {file join $root cells $function.tcl}]
    lassign [leakage_bench_test::generate $folder leakage.sp {*}$descriptions] status output
    expect [list $status $output] {0 {}}
    foreach path [list [file join $root benches leakage.sp] [file join $folder leakage.sp]] {
        set file [open $path]
        lappend decks [read $file]
        close $file
    }
    if {[lindex $decks 0] ne [lindex $decks 1]} {
        error "benches/leakage.sp differs from a fresh generation in $folder; regenerate it with benches/leakage.tcl"
    }
}

test leakage_bench_refuses_bad_descriptions {
    set folder [run_folder leakage_bench_refusals]
    set nand2 [file join $root cells pg_nand2_1.tcl]
    set cases [list \
        missing [list [file join $root tests cases nothing_here.tcl]] "no description at" \
        garbled [list [file join $root tests cases describe_unbalanced.tcl]] "could not be read: missing close-brace" \
        none {} "no cell description given" \
        tie [list [file join $root cells pg_sleeptie_1.tcl]] "pg_sleeptie_1 is a tie cell" \
        twice [list $nand2 $nand2] "pg_nand2_1 is given twice"]
    foreach {name descriptions reason} $cases {
        lassign [leakage_bench_test::generate $folder $name.sp {*}$descriptions] status output
        if {$status != 1 || ![string match "leakage: *$reason*" $output]} {
            error "$name: exit status $status with '$output'"
        }
        expect [file exists [file join $folder $name.sp]] 0
    }
}
