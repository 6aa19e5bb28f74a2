source [file join $root benches sleep.tcl]
source [file join $root benches sleep_judge.tcl]
source [file join $root tests bench_generators.tcl]

namespace eval sleep_bench_test {
    variable figures [file join $::root tests cases sleep_figures.txt]
    variable wake [file join $::root tests cases sleep_wake.txt]
    variable cells {pg_nand2_1_s1 {00 01 10 11}}
    variable vdd 1.8
    # A function of one input A, whose Y is !A, for the decks that drive
    # each Y from a source in place of a cell.
    variable functions {pg_test {inputs A states {0 {low 1} 1 {high 0}}}}
}

# The judgement of the case files, with the sleep figures edited by EDITS.
proc sleep_bench_test::judge {name {edits {}} {wake_edits {}}} {
    variable figures
    variable wake
    variable cells
    variable vdd
    set folder [run_folder sleep_judge_$name]
    set sleep_path [file join $folder sleep.txt]
    set wake_path [file join $folder wake.txt]
    if {[llength $edits]} {
        edited_copy $figures $edits $sleep_path
    } else {
        file copy $figures $sleep_path
    }
    if {[llength $wake_edits]} {
        edited_copy $wake $wake_edits $wake_path
    } else {
        file copy $wake $wake_path
    }
    return [sleep_judge::judge $cells [bench::read $sleep_path] $sleep_path [bench::read $wake_path] $wake_path $vdd]
}

# The message of a judgement that must fail, which must hold each of WORDS.
proc sleep_bench_test::fails {name edits words {wake_edits {}}} {
    set message [refusal {judge $name $edits $wake_edits}]
    foreach word $words {
        if {[string first $word $message] < 0} {
            error "$name: '$word' is not in '$message'"
        }
    }
}

# Edits that set a state's figure and its cell's figure to VALUE.
proc sleep_bench_test::both {state figure old cell_figure cell_old value} {
    return [list "pg_nand2_1_s1_state_${state}_$figure = $old" "pg_nand2_1_s1_state_${state}_$figure = $value" \
        "pg_nand2_1_s1_$cell_figure = $cell_old" "pg_nand2_1_s1_$cell_figure = $value"]
}

# The figures and exit status of ngspice on a deck that drives SLEEP and
# each Y of the test function from the sources in WAVES (tag and pwl
# points), with the lines of ANALYSIS after the preamble.
proc sleep_bench_test::measure {name sleep waves analysis} {
    set folder [run_folder sleep_bench_$name]
    set lines [list "sleep measurement test $name" ".param sleep_falls = 0" "vpwr vpwr 0 1.8" \
        "vsleep_pg_test sleep_pg_test 0 pwl($sleep)"]
    dict for {tag points} $waves {
        lappend lines "vy_$tag y_$tag 0 pwl($points)"
    }
    lappend lines {*}[sleep::preamble [list [dict create name tt vdd 1.8 values {}]]] {*}$analysis ".endc"
    set file [open [file join $folder test.sp] w]
    puts $file [join $lines \n]
    close $file
    lassign [run $folder ngspice -b test.sp] status output
    set path [file join $folder output.txt]
    set file [open $path w]
    puts $file $output
    close $file
    if {$status != 0} {
        return [list $status [regexp -inline -line {^sleep: .*$} $output]]
    }
    return [list 0 [dict filter [bench::read $path] key pg_test_*]]
}

# The figures NAMES of FIGURES, each rounded to 7 digits.
proc sleep_bench_test::rounded {figures names} {
    return [lmap name $names {format %.7g [bench::figure $figures $name]}]
}

test sleep_bench_deck_is_generated {
    bench_generators::deck_is_generated sleep
}

test sleep_bench_refuses_bad_descriptions {
    bench_generators::refuses_bad_descriptions sleep
}

# The deck sets the values of the corner at its supply, and ends the run
# at a supply of no corner.
test sleep_bench_corner_branches {
    set corners [list [dict create name tt vdd 1.8 values {ramp_pg_test 1e-10}] \
        [dict create name ss vdd 1.6 values {ramp_pg_test 2e-10}]]
    foreach {supply result} {1.8 {0 1e-10} 1.6 {0 2e-10} 1.7 {1 {{sleep: the deck has no corner at a supply of 1.7 V}}}} {
        set folder [run_folder sleep_bench_corner_[string map {. _} $supply]]
        set file [open [file join $folder test.sp] w]
        puts $file [join [list "corner test" ".param ramp_pg_test = 0" "vpwr vpwr 0 $supply" "vramp ramp 0 {ramp_pg_test}" \
            {*}[sleep::preamble $corners] "op" "let ramp = v(ramp)" "echo ramp = \$&ramp" ".endc"] \n]
        close $file
        lassign [run $folder ngspice -b test.sp] status output
        if {$status == 0} {
            regexp -line {^ramp = (.*)$} $output -> value
            set output [format %.7g $value]
        } else {
            set output [regexp -inline -line {^sleep: .*$} $output]
        }
        expect [list $status $output] $result
    }
}

# SLEEP rises from 0.1 to 0.3 ns, so its 50 % point is at 0.2 ns. Each Y
# passes its rail further before that point than after it, which the
# figures must leave out. The greatest of each pick is the first state in
# one cell and the second in the other.
test sleep_bench_edge_figures {
    set sleep "0 0 0.1n 0 0.3n 1.8"
    set waves {
        pg_test_s1_0 "0 1.8 0.15n 1.9 0.18n 1.8 0.4n 1.85 2n 1.85"
        pg_test_s1_1 "0 0 0.15n -0.3 0.18n 0 0.4n -0.002 1n 0 2n 0"
        pg_test_s2_0 "0 1.8 0.4n 1.85 0.6n -0.004 1n 1.8 2n 1.8"
        pg_test_s2_1 "0 0 0.15n 1.95 0.18n 0 0.4n 1.9 0.6n -0.001 1n 0 2n 0"
    }
    lassign [sleep_bench_test::measure edge $sleep $waves [sleep::analysis edge $sleep_bench_test::functions]] status figures
    expect $status 0
    expect [sleep_bench_test::rounded $figures {
        pg_test_s1_state_0_above_vpwr pg_test_s1_state_1_below_vgnd
        pg_test_s1_above_vpwr pg_test_s1_below_vgnd pg_test_s2_above_vpwr pg_test_s2_below_vgnd}] \
        {0.05 0.002 0.05 0.002 0.1 0.004}
}

test sleep_bench_edge_refuses_a_wrong_awake_start {
    set waves {
        pg_test_s1_0 "0 0.5 2n 0.5" pg_test_s1_1 "0 0 2n 0"
        pg_test_s2_0 "0 1.8 2n 1.8" pg_test_s2_1 "0 0 2n 0"
    }
    expect [sleep_bench_test::measure edge_awake "0 0 0.1n 0 0.3n 1.8" $waves [sleep::analysis edge $sleep_bench_test::functions]] \
        {1 {{sleep: Y of pg_test_s1 with inputs 0 starts awake at 0.5 V, not at its value 1}}}
}

# From 2 ns on, the end of the edge window: a high Y that falls 5 mV by
# 5 ms has turned, one that stays flat has not, one that rises after the
# edge and a low Y that falls after it are refused.
test sleep_bench_window_checks {
    set sleep "0 0 0.1n 0 0.3n 1.8"
    set analysis [sleep::analysis window $sleep_bench_test::functions]
    set steady {
        pg_test_s1_1 "0 0 10m 0" pg_test_s2_0 "0 1.8 2n 1.84 5m 1.83 10m 1.82" pg_test_s2_1 "0 0 10m 0"
    }
    foreach {name wave result} [list \
        turned "0 1.8 2n 1.84 5m 1.835 10m 1.83" {0 {pg_test_s1_state_0_window_decline 0.005 pg_test_s2_state_0_window_decline 0.01}} \
        flat "0 1.8 2n 1.84 10m 1.84" {1 {{sleep: Y of pg_test_s1 with inputs 0 has not turned from its peak within the window}}} \
        rising "0 1.8 2n 1.84 1m 1.85 10m 1.8" {1 {{sleep: Y of pg_test_s1 with inputs 0 rises after SLEEP's edge}}}] {
        lassign [sleep_bench_test::measure window_$name $sleep [dict merge $steady [list pg_test_s1_0 $wave]] $analysis] status figures
        if {$status == 0} {
            set figures [dict map {figure value} $figures {format %.7g $value}]
        }
        expect [list $status $figures] $result
    }
    lassign [sleep_bench_test::measure window_falling $sleep \
        [dict merge $steady {pg_test_s1_0 "0 1.8 2n 1.84 5m 1.83 10m 1.82" pg_test_s1_1 "0 0 2n 0 1m -0.002 10m 0"}] $analysis] status message
    expect [list $status $message] {1 {{sleep: Y of pg_test_s1 with inputs 1 falls after SLEEP's edge}}}
}

# The settled levels come from the operating point at time 0. The least
# is the second state in one cell and the first in the other.
test sleep_bench_settled_figures {
    set waves {
        pg_test_s1_0 "0 0.6 1n 0.6" pg_test_s1_1 "0 1e-9 1n 0"
        pg_test_s2_0 "0 0.1 1n 0" pg_test_s2_1 "0 0.5 1n 0"
    }
    lassign [sleep_bench_test::measure settled "0 0 1n 0" $waves [sleep::analysis settled $sleep_bench_test::functions]] status figures
    expect $status 0
    expect [sleep_bench_test::rounded $figures {
        pg_test_s1_settled_highest pg_test_s1_settled_lowest pg_test_s2_settled_highest pg_test_s2_settled_lowest}] \
        {0.6 1e-09 0.5 0.1}
}

# SLEEP falls from 0.1 to 0.3 ns, and the band is 0.18 V. A high Y from
# 0.6 V at 0.1 ns to 1.8 V at 1.2 ns enters it at 1.035 ns, 0.835 ns after
# SLEEP's 50 %, and one that leaves it before that point and comes back
# from 1.5 V at 0.3 ns to 1.8 V at 0.32 ns enters it at 0.308 ns. A low Y
# from 0.3 V at 0.1 ns to 0 at 1.1 ns enters it at 0.5 ns, and one from
# 0.3 V at 0.2 ns to 0 at 0.5 ns at 0.32 ns. The slowest is the first
# state in one cell and the second in the other.
test sleep_bench_wake_figures {
    set sleep "0 1.8 0.1n 1.8 0.3n 0"
    set analysis [sleep::analysis wake $sleep_bench_test::functions]
    lassign [sleep_bench_test::measure wake $sleep {
        pg_test_s1_0 "0 0.6 0.1n 0.6 1.2n 1.8 5n 1.8" pg_test_s1_1 "0 0.3 0.2n 0.3 0.5n 0 5n 0"
        pg_test_s2_0 "0 1.7 0.1n 1.7 0.3n 1.5 0.32n 1.8 5n 1.8" pg_test_s2_1 "0 0.3 0.1n 0.3 1.1n 0 5n 0"
    } $analysis] status figures
    expect $status 0
    expect [sleep_bench_test::rounded $figures {
        pg_test_s1_state_0_wake_from_sleep pg_test_s1_state_1_wake_from_sleep pg_test_s1_wake_from_sleep
        pg_test_s2_state_0_wake_from_sleep pg_test_s2_state_1_wake_from_sleep pg_test_s2_wake_from_sleep}] \
        {8.35e-10 1.2e-10 8.35e-10 1.08e-10 3e-10 3e-10}
}

# A high Y that starts in the band, leaves it and comes back is timed to
# its return, at 0.66 ns, and a cell whose states all stay in the band
# gives 0 with each state marked.
test sleep_bench_wake_in_band {
    set sleep "0 1.8 0.1n 1.8 0.3n 0"
    lassign [sleep_bench_test::measure wake_in_band $sleep {
        pg_test_s1_0 "0 1.7 0.1n 1.7 0.5n 1.5 0.9n 1.8 5n 1.8" pg_test_s1_1 "0 0 5n 0"
        pg_test_s2_0 "0 1.7 0.5n 1.75 5n 1.8" pg_test_s2_1 "0 0.1 5n 0"
    } [sleep::analysis wake $sleep_bench_test::functions]] status figures
    expect $status 0
    expect [sleep_bench_test::rounded $figures {
        pg_test_s1_state_0_wake_in_band pg_test_s1_state_0_wake_from_sleep pg_test_s1_state_1_wake_in_band pg_test_s1_wake_from_sleep
        pg_test_s2_state_0_wake_in_band pg_test_s2_state_1_wake_in_band pg_test_s2_wake_from_sleep}] \
        {0 4.6e-10 1 4.6e-10 1 1 0}
    expect [dict exists $figures pg_test_s1_state_1_wake_from_sleep] 0
}

test sleep_bench_wake_refusals {
    set sleep "0 1.8 0.1n 1.8 0.3n 0"
    set analysis [sleep::analysis wake $sleep_bench_test::functions]
    set steady {pg_test_s1_1 "0 0 5n 0" pg_test_s2_0 "0 1.8 5n 1.8" pg_test_s2_1 "0 0 5n 0"}
    foreach {name wave reason} {
        late "0 0.6 0.1n 0.6 4n 1.8 5n 1.8" "is outside the band in the second half of the wake window"
        beyond "0 0.6 0.1n 0.6 1n 2.0 2n 1.8 5n 1.8" "passes its rail by more than the band after SLEEP falls"
    } {
        lassign [sleep_bench_test::measure wake_$name $sleep [dict merge $steady [list pg_test_s1_0 $wave]] $analysis] status message
        expect [list $status $message] [list 1 [list "sleep: Y of pg_test_s1 with inputs 0 $reason"]]
    }
}

test sleep_judge_passes_the_case {
    expect [sleep_bench_test::judge pass] [list \
        "pg_nand2_1_s1   above VPWR 42.31 mV (10), below VGND 0.1031 mV (11), settled 7.555e-09 to 0.6418 V, wake-up 0.3765 ns (10) of 0.4058 ns"]
}

test sleep_judge_bounds_y_beyond_the_rails {
    set bound $sleep_judge::beyond_rail
    foreach {name state figure old cell_figure cell_old past inside} [list \
        above 01 above_vpwr 0.0423066 above_vpwr 0.042307 [expr {$bound + 1e-6}] [expr {$bound - 1e-6}] \
        below 11 below_vgnd 0.000103059 below_vgnd 0.000103059 [expr {$bound + 1e-6}] [expr {$bound - 1e-6}] \
        highest 00 settled 0.641847 settled_highest 0.641847 [expr {1.8 + $bound + 1e-6}] [expr {1.8 + $bound - 1e-6}] \
        lowest 11 settled 7.55497E-09 settled_lowest 7.55497E-09 [expr {-$bound - 1e-6}] [expr {-$bound + 1e-6}]] {
        sleep_bench_test::fails ${name}_past [sleep_bench_test::both $state $figure $old $cell_figure $cell_old $past] \
            [list "pg_nand2_1_s1_$cell_figure = $past V with inputs $state" "past the bound of $bound V"]
        sleep_bench_test::judge ${name}_inside [sleep_bench_test::both $state $figure $old $cell_figure $cell_old $inside]
    }
}

test sleep_judge_bounds_the_wake_up {
    set middle 4.0579e-10
    set past [expr {$middle * (1 + 1e-6)}]
    sleep_bench_test::fails wake_past [sleep_bench_test::both 10 wake_from_sleep 3.76504E-10 wake_from_sleep 3.76504E-10 $past] \
        [list "pg_nand2_1_s1_wake_from_sleep = $past s with inputs 10" "past pg_nand2_1_s1_wake_middle = $middle s"]
    sleep_bench_test::judge wake_inside \
        [sleep_bench_test::both 10 wake_from_sleep 3.76504E-10 wake_from_sleep 3.76504E-10 [expr {$middle * (1 - 1e-6)}]]
}

test sleep_judge_picks_the_worst_state_in_both_orders {
    set figures [bench::read $sleep_bench_test::figures]
    foreach {first second greatest least} {0.03 0.05 01 00 0.05 0.03 00 01} {
        dict set figures pg_nand2_1_s1_state_00_above_vpwr $first
        dict set figures pg_nand2_1_s1_state_01_above_vpwr $second
        dict set figures pg_nand2_1_s1_state_10_above_vpwr 0.01
        dict set figures pg_nand2_1_s1_state_11_above_vpwr 0.01
        expect [sleep_judge::worst $figures pg_nand2_1_s1 {00 01 10 11} above_vpwr case] [list $greatest 0.05]
        expect [sleep_judge::worst $figures pg_nand2_1_s1 {00 01 10 11} above_vpwr case least] {10 0.01}
        expect [sleep_judge::worst $figures pg_nand2_1_s1 {00 01} above_vpwr case least] [list $least 0.03]
        dict set figures pg_nand2_1_s1_state_00_wake_from_sleep [expr {$first * 1e-8}]
        dict set figures pg_nand2_1_s1_state_01_wake_from_sleep [expr {$second * 1e-8}]
        expect [sleep_judge::slowest_wake $figures pg_nand2_1_s1 {00 01 10 11} case] \
            [list $greatest [expr {0.05 * 1e-8}]]
    }
    # A cell figure that is not its worst state's
    sleep_bench_test::fails cell_not_worst {"pg_nand2_1_s1_above_vpwr = 0.042307" "pg_nand2_1_s1_above_vpwr = 0.0406392"} \
        {"gives pg_nand2_1_s1_above_vpwr as 0.0406392, where its states give 0.042307"}
    sleep_bench_test::fails wake_not_slowest {"pg_nand2_1_s1_wake_from_sleep = 3.76504E-10" "pg_nand2_1_s1_wake_from_sleep = 3.64308E-10"} \
        {"gives pg_nand2_1_s1_wake_from_sleep as 3.64308E-10, where its states give 3.76504E-10"}
}

# A cell whose every state's Y stays in the band wakes in no time, which
# the judgement says; a state marked in the band that has a time, or timed
# without the mark, is refused.
test sleep_judge_states_in_the_band {
    set in_band {}
    foreach {state time} {00 3.20738E-10 01 3.64308E-10 10 3.76504E-10} {
        lappend in_band "pg_nand2_1_s1_state_${state}_wake_from_sleep = $time\n" "" \
            "pg_nand2_1_s1_state_${state}_wake_in_band = 0" "pg_nand2_1_s1_state_${state}_wake_in_band = 1"
    }
    lappend in_band "pg_nand2_1_s1_wake_from_sleep = 3.76504E-10" "pg_nand2_1_s1_wake_from_sleep = 0"
    set line [lindex [sleep_bench_test::judge all_in_band $in_band] 0]
    if {![string match "*every state's Y in the band as SLEEP falls" $line]} {
        error "the judgement says '$line'"
    }
    sleep_bench_test::fails all_in_band_timed [lreplace $in_band end end "pg_nand2_1_s1_wake_from_sleep = 1e-10"] \
        {"gives pg_nand2_1_s1_wake_from_sleep as 1e-10, where its states give 0"}
    sleep_bench_test::fails marked_and_timed {"pg_nand2_1_s1_state_00_wake_in_band = 0" "pg_nand2_1_s1_state_00_wake_in_band = 1"} \
        {"gives pg_nand2_1_s1_state_00_wake_in_band as 1 with a wake time"}
    sleep_bench_test::fails unmarked {"pg_nand2_1_s1_state_11_wake_in_band = 1" "pg_nand2_1_s1_state_11_wake_in_band = 0"} \
        {"gives pg_nand2_1_s1_state_11_wake_in_band as 0 without a wake time"}
    sleep_bench_test::fails no_time {"pg_nand2_1_s1_state_00_wake_from_sleep = 3.20738E-10" "pg_nand2_1_s1_state_00_wake_from_sleep = 0"} \
        {"gives pg_nand2_1_s1_state_00_wake_from_sleep as 0, which is no time"}
}

test sleep_judge_refuses_missing_and_garbled_figures {
    sleep_bench_test::fails missing_state {"pg_nand2_1_s1_state_10_above_vpwr = 0.042307\n" ""} \
        {"has no figure pg_nand2_1_s1_state_10_above_vpwr"}
    sleep_bench_test::fails missing_cell {"pg_nand2_1_s1_settled_lowest = 7.55497E-09\n" ""} \
        {"has no figure pg_nand2_1_s1_settled_lowest"}
    sleep_bench_test::fails missing_wake {} {"wake.txt has no figure pg_nand2_1_s1_wake_middle"} \
        {"pg_nand2_1_s1_wake_middle = 4.0579e-10" "pg_nand2_1_s1_wake_hidden = 4.0579e-10"}
    sleep_bench_test::fails no_wake_time {} {"wake.txt gives pg_nand2_1_s1_wake_middle as 0, which is no time"} \
        {"pg_nand2_1_s1_wake_middle = 4.0579e-10" "pg_nand2_1_s1_wake_middle = 0"}
    sleep_bench_test::fails garbled {"pg_nand2_1_s1_state_01_settled = 0.563755" "pg_nand2_1_s1_state_01_settled = nan"} \
        {"pg_nand2_1_s1_state_01_settled is 'nan', no number"}
    set folder [run_folder sleep_judge_missing_file]
    file copy $sleep_bench_test::figures [file join $folder sleep.txt]
    set message [refusal {sleep_judge::corner [file join $folder tt]}]
    if {![string match "no bench log *tt/sleep.txt" $message]} {
        error "a missing sleep.txt: '$message'"
    }
    file mkdir [file join $folder tt]
    file copy $sleep_bench_test::figures [file join $folder tt sleep.txt]
    set message [refusal {sleep_judge::corner [file join $folder tt]}]
    if {![string match "no bench log *tt/wake.txt" $message]} {
        error "a missing wake.txt: '$message'"
    }
}

# The figures that make collected at tt and ss
test sleep_judge_built_benches {
    foreach corner {tt ss} {
        sleep_judge::corner [file join $root build benches $corner]
    }
}

# The issue's reading of "between the rails", with no allowance for the
# charge that SLEEP's edge couples into VVDD (R20). Listed in tests/misses.
test sleep_judge_strict_rails {
    set bound $sleep_judge::beyond_rail
    set sleep_judge::beyond_rail 0.0
    set failed [catch {
        foreach corner {tt ss} {
            sleep_judge::corner [file join $root build benches $corner]
        }
    } message]
    set sleep_judge::beyond_rail $bound
    if {$failed} {
        error $message
    }
}

# A deck written here directly, with one cell of two states, meets the
# figures of the bench at tt: Y's highest as SLEEP rises (A and B low) and
# its lowest (A and B high) by meas max and min, its fall from 2 ns to the
# highest after 5 ms, the settled Y with A and B low at the operating
# point, and its wake-up by trig and targ.
test sleep_bench_second_simulation {
    set folder [run_folder sleep_bench_second]
    set deck [file join $folder second.sp]
    set file [open $deck w]
    puts $file [join {
        "second simulation of the sleep bench, pg_nand2_1_s1 at tt"
        "vpwr vpwr 0 {vdd}"
        "vhigh high 0 {vdd}"
        "vlow low 0 0"
        "vsleep sleep 0 pwl(0 0 0.1n 0 0.3041233n {vdd})"
        "vwake wake 0 pwl(0 {vdd} 0.1n {vdd} 0.3041233n 0)"
        "xlow low low sleep 0 0 vpwr vpwr y_low pg_nand2_1_s1"
        "xhigh high high sleep 0 0 vpwr vpwr y_high pg_nand2_1_s1"
        "xwake low low wake 0 0 vpwr vpwr y_wake pg_nand2_1_s1"
        "clow y_low 0 9.12787f"
        "chigh y_high 0 9.12787f"
        "cwake y_wake 0 9.12787f"
        ".control"
        "op"
        "let settled = v(y_wake)"
        "echo second_settled = $&settled"
        "tran 1p 2n 0 1p"
        "meas tran highest max v(y_low) from=0.20206n > /dev/null"
        "meas tran lowest min v(y_high) from=0.20206n > /dev/null"
        "let above = highest - 1.8"
        "let below = -lowest"
        "echo second_above = $&above"
        "echo second_below = $&below"
        "tran 1p 10m 0 100u"
        "meas tran plateau find v(y_low) at=2n > /dev/null"
        "meas tran late max v(y_low) from=5m > /dev/null"
        "let decline = plateau - late"
        "echo second_decline = $&decline"
        "tran 1p 5n 0 1p"
        "meas tran wake trig v(wake) val=0.9 fall=1 targ v(y_wake) val=1.62 rise=1 > /dev/null"
        "echo second_wake = $&wake"
        ".endc"} \n]
    close $file
    set configuration [file join $folder vuvia.toml]
    set file [open [file join $root signoff vuvia.toml]]
    set text [read $file]
    close $file
    set file [open $configuration w]
    puts $file "$text\n\[\[bench\]\]\nname = \"sleep_second\"\ndeck = \"[string range $deck [string length $root/] end]\""
    close $file
    lassign [run $root signoff sim $configuration sleep_second --corner tt --out [file join $folder out]] status output
    if {$status != 0} {
        error "signoff sim failed: [one_line $output]"
    }
    set second [bench::read [file join $folder out spec sleep_second tt run.log]]
    set bench [bench::read [file join $root build benches tt sleep.txt]]
    # The sleep window's steps follow the truncation error, of three cells
    # here and 48 in the bench, so its decline agrees less closely.
    foreach {figure name share} {
        above pg_nand2_1_s1_state_00_above_vpwr 0.02
        below pg_nand2_1_s1_state_11_below_vgnd 0.02
        decline pg_nand2_1_s1_state_00_window_decline 0.1
        settled pg_nand2_1_s1_state_00_settled 0.02
        wake pg_nand2_1_s1_state_00_wake_from_sleep 0.02
    } {
        set value [bench::figure $second second_$figure]
        set expected [bench::figure $bench $name]
        puts [format "  %-8s bench %-12s second simulation %s" $figure $expected $value]
        if {abs($value - $expected) > $share * abs($expected)} {
            error "$name is $expected in the bench and $value in a second simulation"
        }
    }
}
