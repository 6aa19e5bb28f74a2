source [file join $root benches wake.tcl]
source [file join $root char virtual.tcl]
source [file join $root tests bench_generators.tcl]

namespace eval wake_bench_test {
    # The wake-up over the hand estimate at the middle load came out 0.93 to
    # 1.10 at tt and ss, so these bounds hold it within a fifth and catch an
    # estimate off by a factor of 2 either way.
    variable lowest_ratio 0.85
    variable highest_ratio 1.2
    # A charge at constant current from 0 V takes 0.9 / 0.5 = 1.8 times as long
    # to 90 % as to 50 %. The wake-up to 90 % over the Liberty's wake-up to 50 %
    # came out 1.75 to 1.88 at tt and ss.
    variable highest_over_liberty 2.2
    # Loads and slews printed by ngspice against the kit's Liberty
    variable grid_tolerance 1e-4
}

# The figures of the wake bench at CORNER, as make writes them.
proc wake_bench_test::figures {corner} {
    set path [file join $::root build benches $corner wake.txt]
    if {![file exists $path]} {
        error "no build/benches/$corner/wake.txt; make build/benches/$corner/wake.txt writes it"
    }
    return [list $path [bench::read $path]]
}

# The S1 and S2 cells' twins and the corner dict of CORNER.
proc wake_bench_test::twins {corner} {
    set twins {}
    foreach cell [dict keys [wake::library]] {
        regexp {^(.*)_s[0-9]$} $cell -> function
        lassign [describe::load [file join $::root cells $function.tcl]] name body
        dict set twins $cell [dict get $body twin]
    }
    lassign [char::configuration $::root $corner] configuration
    return [list $twins $configuration]
}

proc wake_bench_test::near {value expected tolerance what} {
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        error "$what is $value, not $expected"
    }
}

proc wake_bench_test::estimate {corner} {
    variable lowest_ratio
    variable highest_ratio
    lassign [figures $corner] path figures
    foreach cell [dict keys [wake::library]] {
        set ratio [bench::figure $figures ${cell}_wake_over_estimate_middle $path]
        if {$ratio < $lowest_ratio || $ratio > $highest_ratio} {
            error "$cell at $corner wakes in $ratio times the hand estimate at the middle load, outside $lowest_ratio to $highest_ratio"
        }
        set middle [bench::figure $figures ${cell}_wake_middle $path]
        set largest [bench::figure $figures ${cell}_wake_largest $path]
        if {$largest <= $middle} {
            error "$cell at $corner wakes in $largest s at the largest load and $middle s at the middle load"
        }
    }
}

# The middle slew and load and the largest load are the 4th, 4th and 7th
# entries of the twin's grid at the corner.
proc wake_bench_test::grid {corner} {
    variable grid_tolerance
    lassign [figures $corner] path figures
    lassign [twins $corner] twins configuration
    dict for {cell twin} $twins {
        lassign [char::twin_grid $configuration $twin] slews loads
        near [bench::figure $figures ${cell}_sleep_slew $path] [expr {[lindex $slews 3] * 1e-9}] \
            $grid_tolerance "$cell's SLEEP slew at $corner"
        foreach load {middle largest} index {3 6} {
            near [bench::figure $figures ${cell}_load_$load $path] [expr {[lindex $loads $index] * 1e-12}] \
                $grid_tolerance "$cell's $load load at $corner"
        }
    }
}

# The Liberty's wake-up runs from SLEEP at 50 % to Y at 50 %, the bench's
# to Y at 90 %, both at the middle slew and load.
proc wake_bench_test::liberty {corner} {
    variable highest_over_liberty
    lassign [figures $corner] path figures
    lassign [twins $corner] twins configuration
    set library [file join $::root lib vuvia__[char::corner_name $configuration].lib]
    foreach cell [dict keys $twins] {
        set entry [lindex [virtual::middle [liberty::read_cell $library $cell] cell_rise SLEEP Y] 2]
        set ratio [expr {[bench::figure $figures ${cell}_wake_middle $path] / ($entry * 1e-9)}]
        if {$ratio <= 1 || $ratio > $highest_over_liberty} {
            error "$cell at $corner wakes in $ratio times its Liberty wake-up of $entry ns, outside 1 to $highest_over_liberty"
        }
    }
}

# A copy of the case log with EDITS, in a run folder of its own.
proc wake_bench_test::edited {name edits} {
    set folder [run_folder wake_bench_$name]
    return [edited_copy [file join $::root tests cases wake_states.txt] $edits [file join $folder $name.txt]]
}

# The figures of the case log CASE, picked for pg_nand2_1_s1.
proc wake_bench_test::slowest {case} {
    set figures [bench::read $case]
    return [wake::slowest $figures {pg_nand2_1_s1 {00 01 10}} [file tail $case]]
}

proc wake_bench_test::picked {result} {
    return [lmap name {wake_middle estimate_middle peak_middle wake_over_estimate_middle
        wake_largest estimate_largest peak_largest wake_over_estimate_largest} {
        dict get $result pg_nand2_1_s1_$name
    }]
}

test wake_bench_deck_is_generated {
    bench_generators::deck_is_generated wake
}

test wake_bench_refuses_bad_descriptions {
    bench_generators::refuses_bad_descriptions wake
}

# signoff sim runs the deck at a supply of no corner, so it must quit
# before any analysis.
test wake_bench_refuses_an_unknown_supply {
    set folder [run_folder wake_bench_supply]
    lassign [run $root signoff sim signoff/vuvia.toml wake --corner tt --at vdd=1.7 --out $folder/sim] status output
    if {$status == 0 || ![string match "*ngspice: exit code 1*" $output]} {
        error "signoff sim at 1.7 V: exit status $status with '[one_line $output]'"
    }
    set logs [glob -nocomplain -directory $folder/sim/spec/wake */run.log]
    if {[llength $logs] != 1} {
        error "signoff sim at 1.7 V left [llength $logs] run logs"
    }
    set file [open [lindex $logs 0]]
    set log [read $file]
    close $file
    if {![string match "*wake: the deck has no corner at a supply of 1.7 V*" $log]} {
        error "the run log at 1.7 V does not name the unknown supply"
    }
}

test wake_bench_estimate_tt {
    wake_bench_test::estimate tt
}

test wake_bench_estimate_ss {
    wake_bench_test::estimate ss
}

test wake_bench_grid_tt {
    wake_bench_test::grid tt
}

test wake_bench_grid_ss {
    wake_bench_test::grid ss
}

test wake_bench_liberty_tt {
    wake_bench_test::liberty tt
}

test wake_bench_liberty_ss {
    wake_bench_test::liberty ss
}

test wake_bench_library {
    set cells [wake::library]
    expect [lsort [dict keys $cells]] [lsort {pg_nand2_1_s1 pg_nand2_1_s2 pg_nor2_1_s1 pg_nor2_1_s2
        pg_aoi21_1_s1 pg_aoi21_1_s2 pg_oai21_1_s1 pg_oai21_1_s2}]
    expect [dict get $cells pg_nand2_1_s2] {00 01 10}
    expect [dict get $cells pg_oai21_1_s1] {000 001 010 100 110}
}

# The case's slowest state is the last at the middle load and the first at
# the largest, its greatest peak the other way round.
test wake_bench_picks_slowest {
    set case [file join $root tests cases wake_states.txt]
    expect [wake_bench_test::picked [wake_bench_test::slowest $case]] \
        {4.9e-10 4.4e-10 9.7e-05 1.11364 5.6e-09 5.0e-09 9.6e-05 1.12}
}

test wake_bench_picks_slowest_swapped {
    set case [wake_bench_test::edited swapped {
        "state_00_wake_middle = 4.2e-10" "state_00_wake_middle = 4.9e-10"
        "state_10_wake_middle = 4.9e-10" "state_10_wake_middle = 4.2e-10"
        "state_00_wake_largest = 5.6e-09" "state_00_wake_largest = 5.4e-09"
        "state_10_wake_largest = 5.4e-09" "state_10_wake_largest = 5.6e-09"
        "state_00_peak_largest = 9.1e-05" "state_00_peak_largest = 9.6e-05"
        "state_10_peak_largest = 9.6e-05" "state_10_peak_largest = 9.1e-05"
    }]
    expect [wake_bench_test::picked [wake_bench_test::slowest $case]] \
        {4.9e-10 4.0e-10 9.7e-05 1.225 5.6e-09 5.3e-09 9.6e-05 1.0566}
}

test wake_bench_picks_first_of_equal {
    set case [wake_bench_test::edited equal {"state_01_wake_middle = 4.6e-10" "state_01_wake_middle = 4.9e-10"}]
    expect [lrange [wake_bench_test::picked [wake_bench_test::slowest $case]] 0 1] {4.9e-10 4.5e-10}
}

test wake_bench_refuses_bad_logs {
    set cases {
        missing {"pg_nand2_1_s1_state_01_estimate_largest = 5.4e-09\n" ""}
            "has no figure pg_nand2_1_s1_state_01_estimate_largest"
        garbled {"state_10_wake_middle = 4.9e-10" "state_10_wake_middle = 4.9e-10 targ= 6.1e-10"}
            "pg_nand2_1_s1_state_10_wake_middle is '4.9e-10 targ= 6.1e-10', no number"
        zero {"state_00_wake_largest = 5.6e-09" "state_00_wake_largest = 0"}
            "gives pg_nand2_1_s1_state_00_wake_largest as 0, which is no time"
        negative {"state_01_estimate_middle = 4.5e-10" "state_01_estimate_middle = -4.5e-10"}
            "gives pg_nand2_1_s1_state_01_estimate_middle as -4.5e-10, which is no time"
    }
    foreach {name edits reason} $cases {
        set copy [wake_bench_test::edited $name $edits]
        set message [refusal {wake_bench_test::slowest $copy}]
        if {![string match "*$reason*" $message]} {
            error "$name: refused with '$message'"
        }
    }
}

test wake_bench_post_refuses_a_missing_log {
    set folder [run_folder wake_bench_post]
    set script [file join $root benches wake.tcl]
    lassign [run $folder env -u SIGNOFF_DIR [info nameofexecutable] $script --post] status output
    expect [list $status $output] {1 {wake: SIGNOFF_DIR is not set; signoff sets it for a bench's post script}}
    lassign [run $folder env SIGNOFF_DIR=$folder [info nameofexecutable] $script --post] status output
    expect [list $status $output] [list 1 "wake: no bench log [file join $folder run.log]"]
}
