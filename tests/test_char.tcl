source [file join $root char liberty.tcl]

namespace eval char_test {}

proc char_test::logs {} {
    return [file join $::root tests cases char_log]
}

# Axes of every table of a cell group: {type index_1 index_2} for each.
proc char_test::axes {group} {
    set found {}
    foreach child [dict get $group groups] {
        set type [dict get $child type]
        if {[liberty::has $child index_1]} {
            set first [lindex [liberty::numbers [liberty::attribute $child index_1]] 0]
            set second {}
            if {[liberty::has $child index_2]} {
                set second [lindex [liberty::numbers [liberty::attribute $child index_2]] 0]
            }
            lappend found [list $type $first $second]
        }
        lappend found {*}[axes $child]
    }
    return $found
}

proc char_test::same {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-6 * abs($b)} {
            return 0
        }
    }
    return 1
}

# Each table's load axis is the twin's index_2 and its slew axis the twin's
# index_1, at each corner in the kit's Liberty of that corner (R10).
test char_load_axis_is_twins {
    foreach name {tt ss} library {vuvia__tt_025C_1v80 vuvia__ss_100C_1v60} {
        lassign [char::configuration $root $name] corner
        set ours [liberty::read [file join $root lib $library.lib]]
        set checked 0
        foreach cell [liberty::children $ours cell] {
            set cell_name [lindex [dict get $cell arguments] 0]
            regexp {^(.+)_s[0-2]$} $cell_name -> function
            lassign [describe::load [file join $root cells $function.tcl]] - body
            lassign [char::twin_grid $corner [dict get $body twin]] slews loads
            foreach axis [char_test::axes $cell] {
                lassign $axis type first second
                if {![char_test::same $first $slews]} {
                    error "$library $cell_name: a $type table's index_1 is {$first}, the twin's {$slews}"
                }
                if {$second ne "" && ![char_test::same $second $loads]} {
                    error "$library $cell_name: a $type table's index_2 is {$second}, the twin's {$loads}"
                }
                incr checked
            }
        }
        if {$checked < 3 * 20} {
            error "$library: only $checked tables were compared"
        }
    }
}

test char_twin_axes_differ_by_corner {
    # The comparison above would pass on a cell that took tt's grid at ss
    # only if the kit's grids agreed; they do not.
    lassign [char::configuration $root tt] typical
    lassign [char::configuration $root ss] slow
    lassign [char::twin_grid $typical sky130_fd_sc_hd__nand2_1] typical_slews typical_loads
    lassign [char::twin_grid $slow sky130_fd_sc_hd__nand2_1] slow_slews slow_loads
    if {[char_test::same $typical_loads $slow_loads] || [char_test::same $typical_slews $slow_slews]} {
        error "the kit's nand2_1 grid is the same at tt and ss"
    }
    expect [lindex $typical_loads end] 0.1666360000
    expect [lindex $slow_loads end] 0.3196820000
}

test char_slowest_pick_both_orders {
    expect [results::slowest {1e-10 3e-10 2e-10}] 1
    expect [results::slowest {3e-10 1e-10 2e-10}] 0
    expect [results::slowest {1e-10 2e-10 3e-10}] 2
    expect [results::slowest {2e-10 2e-10}] 0
    refusal {results::slowest {}}
}

# The pick inside the deck runs in ngspice's control language; the sweep
# must follow the slower state whichever comes first.
test char_deck_pick_both_orders {
    proc ::char_test::fake {values words slew load} {
        set state [lindex $words 2]
        return [list "let delay_1 = [lindex $values $state]" \
            "echo \"record $words $slew $load delay_1=\$&delay_1\"" "destroy all"]
    }
    foreach values {{1e-10 3e-10} {3e-10 1e-10}} slower {1 0} {
        set folder [run_folder char_pick]
        set lines [deck::choose_and_sweep wake SLEEP {{A 0} {A 1}} vin 1.8 {3 3} {{3 3} {0 0}} \
            [list char_test::fake $values] {{choice_1 delay_1}}]
        set file [open [file join $folder pick.sp] w]
        puts $file "pick\nvin_a a 0 pwl(0 0 1 0)\nr1 a 0 1k\n.control\n[join $lines \n]\necho \"end of deck\"\nquit\n.endc\n.end"
        close $file
        lassign [run $folder ngspice -b pick.sp] status output
        expect $status 0
        set states [lsort -unique [lmap {line state} [regexp -all -inline -line {^record wake SLEEP (\d) } $output] {set state}]]
        expect $states $slower
    }
}

test char_table_missing_point_fails {
    set table {}
    for {set slew 0} {$slew < 7} {incr slew} {
        for {set load 0} {$load < 7} {incr load} {
            dict set table [list $slew $load] 0.1
        }
    }
    expect [llength [liberty_writer::grid cell_rise $table test]] 7
    dict unset table {4 2}
    set message [refusal {liberty_writer::grid cell_rise $table test}]
    if {![string match "*no point at slew 4, load 2*" $message]} {
        error "the message names no point: $message"
    }
    set row {0 0.1 1 0.1 2 0.1 3 0.1 4 0.1 6 0.1}
    set message [refusal {liberty_writer::slew_list rise_power $row test}]
    if {![string match "*no point at slew 5*" $message]} {
        error "the message names no point: $message"
    }
}

test char_log_reads_records {
    set records [parse::log [file join [char_test::logs] good.txt] "pg_nand2_1_s1 at tt"]
    expect [dict get $records {arc A 0 3 3} delay_1] 1.08E-10
    expect [dict get $records {leakage state 0} current] 9.3E-15
}

test char_log_refuses_failures {
    foreach {name expected} {
        failed_measure.txt "*pg_nand2_1_s1 at tt, point 'arc A 0 3 3': delay_1 is ''*"
        out_of_interval.txt "*pg_nand2_1_s1 at tt, point 'arc A 0 6 6': ngspice printed*out of interval*"
        not_a_number.txt "*pg_nand2_1_s1 at tt, point 'arc B 0 2 5':*nan*"
        crashed.txt "*pg_nand2_1_s1 at tt, point 'arc A 0 3 4': the deck did not run to its end*"
        garbled.txt "*pg_nand2_1_s1 at tt, point 'arc A 0 3 3': cannot read 'stray'*"
        missing.txt "*pg_nand2_1_s1 at tt: no log*"
    } {
        set message [refusal {parse::log [file join [char_test::logs] $name] "pg_nand2_1_s1 at tt"}]
        if {![string match $expected $message]} {
            error "$name: the message is '$message'"
        }
    }
}

test char_results_refuse_missing_record {
    set records [parse::log [file join [char_test::logs] good.txt] "pg_nand2_1_s1 at tt"]
    set message [refusal {results::record $records {arc A 0 4 4} "pg_nand2_1_s1 at tt"}]
    if {![string match "*point 'arc A 0 4 4'*" $message]} {
        error "the message is '$message'"
    }
}

test char_energy_by_hand {
    # 10 fC from a 1.8 V supply over 2 ns with 1 nA before the edge's
    # middle (0.5 ns) and 2 nA after it, charging a 2 fF load:
    # 1.8 x (10e-15 - (0.5e-9 + 3e-9) x 1e-9) - 2e-15 x 1.8^2
    set value [results::energy 1.8 10e-15 1e-9 2e-9 0 0.5e-9 2e-9 2e-15]
    set hand [expr {1.8 * (10e-15 - 3.5e-18) - 2e-15 * 3.24}]
    if {abs($value - $hand) > 1e-24} {
        error "energy $value, calculated $hand"
    }
}

test char_settle_just_past_limit {
    # The limit is 2 % of the supply: 0.036 V at 1.8 V.
    results::settled 1.765 1.8 1.8 test {arc A 0 3 3} output
    set message [refusal {results::settled 1.763 1.8 1.8 test {arc A 0 3 3} output}]
    if {![string match "*not settled*" $message]} {
        error "the message is '$message'"
    }
}

# Halving the step moves the middle delays by less than 0.5 ps.
test char_step_halved {
    set folder [run_folder char_step]
    set delays {}
    foreach scale {1 0.5} {
        set result [file join $folder step_$scale.tcl]
        lassign [run $root tclsh [file join $root char characterise.tcl] pg_nand2_1_s1 tt $result \
            -points {{3 3}} -tasks {arc_A arc_B} -scale $scale] status output
        if {$status != 0} {
            error "characterise: $output"
        }
        set values {}
        foreach arc [dict get [liberty_writer::read_result $result] arcs] {
            foreach type {cell_rise cell_fall} {
                lappend values [dict get $arc $type {3 3}]
            }
        }
        lappend delays $values
    }
    foreach full [lindex $delays 0] half [lindex $delays 1] {
        if {abs($full - $half) * 1000 >= 0.5} {
            error "a middle delay moved from $full ns to $half ns when the step was halved"
        }
    }
    if {[llength [lindex $delays 0]] != 4} {
        error "[llength [lindex $delays 0]] middle delays, not 4"
    }
}

test char_ngspice_error_stops_run {
    set folder [run_folder char_error]
    # Slew index 7 lies past the grid, so ngspice cannot index it.
    lassign [run $root tclsh [file join $root char characterise.tcl] pg_nand2_1_s1 tt \
        [file join $folder result.tcl] -points {{7 3}} -tasks {arc_A}] status output
    if {$status == 0} {
        error "characterise accepted a deck that ngspice could not run"
    }
    if {![string match "*pg_nand2_1_s1 at tt, point 'arc A 0*" $output]} {
        error "the message names no cell, corner and point: $output"
    }
    if {[file exists [file join $folder result.tcl]]} {
        error "characterise wrote a result"
    }
}

test char_nokit_is_refused {
    set folder [run_folder char_nokit]
    lassign [run $root env PDK=nokit tclsh [file join $root char characterise.tcl] pg_nand2_1_s1 tt \
        [file join $folder result.tcl] -tasks {leakage}] status output
    if {$status == 0 || ![string match "*nokit*" $output]} {
        error "status $status: $output"
    }
}

test char_toml_refuses_garbled {
    expect [dict get [toml::parse "\[spice\]\noptions = \"gmin=1e-18\" # the gmin\n" test] spice options] gmin=1e-18
    expect [dict get [toml::parse "cells = \[\"a\",\n  \"b\"\]\n" test] {} cells] {a b}
    foreach {text expected} {
        "options gmin" "*line 1*no key*"
        "options = \"gmin=1e-18" "*cannot read the value*"
        "\[spice\]\noptions = \"a\"\noptions = \"b\"" "*line 3*comes twice*"
        "cells = \[\"a\",\n" "*does not end*"
        "ratio = nan" "*cannot read the value*"
    } {
        set message [refusal {toml::parse $text test}]
        if {![string match $expected $message]} {
            error "'$text': the message is '$message'"
        }
    }
}

test char_refuses_options_without_gmin_first {
    set folder [run_folder char_options]
    set file [open [file join $root signoff vuvia.toml]]
    set text [read $file]
    close $file
    if {![regsub {options = "gmin=([^ "]+)"} $text {options = "reltol=1e-4 gmin=\1"} text]} {
        error "signoff/vuvia.toml has no gmin option to move"
    }
    set copy [file join $folder vuvia.toml]
    set file [open $copy w]
    puts -nonewline $file $text
    close $file
    set message [refusal {char::configuration $root tt $copy}]
    if {![string match "*do not start with gmin*" $message]} {
        error "the message is '$message'"
    }
    set message [refusal {char::configuration $root nokit}]
    if {![string match "*no corner 'nokit'*" $message]} {
        error "the message is '$message'"
    }
}

test char_refuses_other_devices {
    set folder [run_folder char_devices]
    set path [file join $folder cell.spice]
    set file [open $path w]
    puts $file ".subckt cell A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nR1 A Y 1k\n.ends"
    close $file
    set message [refusal {char::devices $path cell}]
    if {![string match "*R1 A Y 1k*cannot simulate*" $message]} {
        error "the message is '$message'"
    }
    set file [open $path w]
    puts $file ".subckt cell A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC1 A Y 1f\n.ends"
    close $file
    expect [char::devices $path cell] sky130_fd_pr__nfet_01v8
    set message [refusal {char::models [file join $folder none.spice] tt {} [file join $folder models.spice]}]
    if {![string match "*no kit model library*" $message]} {
        error "the message is '$message'"
    }
}

# Fanout of a pg output into LOADS pg inputs against a set_max_fanout of 16,
# as OpenSTA reports it with LIBERTY: the violating rows, or none.
proc char_test::fanout_rows {liberty loads} {
    set folder [run_folder char_fanout_$loads]
    set lines [list "module fanout (a, b, sleep);" "  input a;" "  input b;" "  input sleep;" "  wire fanned;"]
    lappend lines "  pg_nand2_1_s0 driver (.A(a), .B(b), .SLEEP(sleep), .Y(fanned));"
    for {set load 0} {$load < $loads} {incr load} {
        lappend lines "  pg_nor2_1_s1 load_$load (.A(fanned), .B(b), .SLEEP(sleep));"
    }
    lappend lines "endmodule"
    set file [open [file join $folder fanout.v] w]
    puts $file [join $lines \n]
    close $file
    set file [open [file join $folder fanout.tcl] w]
    puts $file [list read_liberty $liberty]
    puts $file [list read_verilog [file join $folder fanout.v]]
    puts $file "link_design fanout"
    puts $file "set_max_fanout 16 \[current_design\]"
    puts $file "report_check_types -max_fanout -violators"
    close $file
    lassign [run $folder sta -no_init -exit fanout.tcl] status output
    if {$status != 0 || [string match "*Error*" $output]} {
        error "sta failed on $loads loads: [lrange [split $output \n] end-3 end]"
    }
    return [lsearch -all -inline -regexp [split $output \n] {^driver/Y\s}]
}

# Without default_fanout_load OpenSTA counted our inputs as no fanout, and
# set_max_fanout never saw them.
test char_liberty_inputs_count_toward_max_fanout {
    foreach liberty [glob -directory [file join $::root lib] *.lib] {
        expect [char_test::fanout_rows $liberty 16] {}
        set rows [char_test::fanout_rows $liberty 17]
        if {[llength $rows] != 1 || ![regexp {^driver/Y\s+16\s+17\s+\(VIOLATED\)$} [lindex $rows 0]]} {
            error "[file tail $liberty]: 17 loads give {$rows}"
        }
    }
}
