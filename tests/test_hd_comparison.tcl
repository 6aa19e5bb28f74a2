source [file join $root tests bench_generators.tcl]
source [file join $root doc figures.tcl]

namespace eval hd_comparison_test {
    variable cases [file join $::root tests cases]
    variable bench [file join $::root build benches tt hd_comparison.txt]
    variable liberty [file join $::root lib vuvia__tt_025C_1v80.lib]
    # Halving the characterisation's step moves a middle delay by less than
    # 0.5 ps (test char_step_halved), and the deck's step, set for the least
    # load, is no coarser. The first run was within 0.24 ps. Rise and fall
    # of pg_nand2_1_s0, the closest pair, lie 10 ps apart.
    variable delay_tolerance 0.5e-12
    # Leakage and energy come from the same netlists and options as the
    # Liberty's, and the energies from the same edge times but for the
    # window's length, whose leakage is subtracted. The first run was within
    # 0.01 %.
    variable share_tolerance 0.005
    # The stand-ins' Y follows a step that lands between two time points,
    # and their delays came out 1.0 ps under ln 2 R C at the deck's step of
    # 3.3 ps. A wrong side state moves a mean by 14 ps.
    variable stub_tolerance 2e-12
}

# The deck of pg_aoi21_1 alone run by ngspice on the stand-ins of
# tests/cases/hd_comparison_stubs.sp with EDITS: exit status, output and
# the figures printed, or {} where the run failed.
proc hd_comparison_test::stub_run {name edits} {
    variable cases
    set folder [run_folder hd_comparison_$name]
    lassign [bench_generators::generate hd_comparison $folder deck.sp [file join $::root cells pg_aoi21_1.tcl]] status output
    if {$status != 0} {
        error "the deck of pg_aoi21_1 was not generated: $output"
    }
    edited_copy [file join $cases hd_comparison_stubs.sp] $edits [file join $folder stubs.sp]
    set file [open [file join $folder run.sp] w]
    puts -nonewline $file [file_text [file join $folder deck.sp]]
    puts -nonewline $file [file_text [file join $folder stubs.sp]]
    close $file
    lassign [run $folder ngspice -b run.sp] status output
    set file [open [file join $folder run.log] w]
    puts $file $output
    close $file
    if {$status != 0} {
        return [list $status $output {}]
    }
    return [list $status $output [bench::read [file join $folder run.log]]]
}

# The middle slew and load of the twin of pg_aoi21_1 at tt, in s and F,
# which the deck gives the ramp and Y.
proc hd_comparison_test::stub_point {} {
    lassign [char::configuration $::root tt] corner
    lassign [char::twin_grid $corner sky130_fd_sc_hd__a21oi_1] slews loads
    return [list [expr {[lindex $slews 3] * 1e-9}] [expr {[lindex $loads 3] * 1e-12}]]
}

# The middle entry of the TYPE table of Y's internal power related to INPUT.
proc hd_comparison_test::middle_energy {cell input type} {
    set groups {}
    foreach group [liberty::children [liberty::child $cell pin Y] internal_power] {
        if {[liberty::attribute $group related_pin] eq $input} {
            lappend groups $group
        }
    }
    if {[llength $groups] != 1} {
        error "[llength $groups] internal_power groups of Y related to $input; one is expected"
    }
    set rows [liberty::numbers [liberty::attribute [liberty::child [lindex $groups 0] $type] values]]
    return [lindex $rows [expr {[llength $rows] / 2}] [expr {[llength [lindex $rows 0]] / 2}]]
}

proc hd_comparison_test::near {what actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

# Exit status, output and the figures printed by benches/ratios.tcl on
# LOG as the run's run.log.
proc hd_comparison_test::ratios {name log args} {
    set folder [run_folder hd_comparison_$name]
    file copy -force $log [file join $folder run.log]
    set ::env(SIGNOFF_DIR) $folder
    try {
        lassign [run $folder [info nameofexecutable] [file join $::root benches ratios.tcl] {*}$args] status output
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
    if {$status != 0} {
        return [list $status $output {}]
    }
    set file [open [file join $folder post.log] w]
    puts $file $output
    close $file
    return [list $status $output [bench::read [file join $folder post.log]]]
}

# The run log of the ratio tests with EDITS.
proc hd_comparison_test::log {name edits} {
    variable cases
    set folder [run_folder hd_comparison_${name}_log]
    return [edited_copy [file join $cases hd_comparison_run.txt] $edits [file join $folder run.log]]
}

proc hd_comparison_test::expect_figures {figures expected} {
    foreach {name value} $expected {
        if {[bench::figure $figures $name] ne $value} {
            error "$name is [dict get $figures $name], expected $value"
        }
    }
}

test hd_comparison_deck_is_generated {
    bench_generators::deck_is_generated hd_comparison
}

test hd_comparison_refuses_bad_descriptions {
    set folder [run_folder hd_comparison_same_twin]
    set nand2 [file join $root cells pg_nand2_1.tcl]
    set copy [edited_copy $nand2 {"cell pg_nand2_1 " "cell pg_nand2b_1 "} [file join $folder pg_nand2b_1.tcl]]
    bench_generators::refuses_bad_descriptions hd_comparison [list same_twin [list $nand2 $copy] \
        "pg_nand2b_1 and pg_nand2_1 have the same twin sky130_fd_sc_hd__nand2_1"]
}

# With B1's slowest side state first of three (A1 and A2 low) and then
# the later two, each cell's delays are the means over A1, A2 and B1 of
# ln 2 R C, with R the stand-in's resistance in the slowest state. The
# stand-ins draw nothing from VPWR, so the energy is minus the load's
# C VDD^2 of the rising edge, over two edges.
test hd_comparison_deck_picks_slowest_side_state {
    lassign [hd_comparison_test::stub_point] slew load
    set resistance 10e3
    set one [expr {log(2) * $resistance * $load}]
    set weight {(1 - v(a1) / v(vpwr)) * (1 - v(a2) / v(vpwr))}
    foreach {name weight weights} [list \
        first $weight {0 0 1} \
        later "1 - $weight" {1 1 1}] {
        lassign [hd_comparison_test::stub_run picks_$name [list RESISTANCE $resistance WEIGHT $weight SUPPLY 1.8]] \
            status output figures
        if {$status != 0} {
            error "$name: ngspice ended with $status: [lrange [split $output \n] end-4 end]"
        }
        set expected [expr {$one * (3 + [tcl::mathop::+ {*}$weights]) / 3}]
        foreach cell {pg_aoi21_1_s0 pg_aoi21_1_s2 sky130_fd_sc_hd__a21oi_1} {
            foreach kind {rise fall d} {
                hd_comparison_test::near "$name: ${cell}_$kind" [dict get $figures ${cell}_$kind] $expected \
                    $hd_comparison_test::stub_tolerance
            }
            hd_comparison_test::near "$name: ${cell}_energy" [dict get $figures ${cell}_energy] \
                [expr {-$load * 1.8 * 1.8 / 2}] [expr {1e-3 * $load * 1.8 * 1.8}]
        }
    }
}

# Y must come within 2 % of the supply in the window: the stand-in's time
# constant that leaves 1.8 % passes and the one that leaves 2.2 % ends the run.
test hd_comparison_deck_refuses_unsettled_output {
    lassign [hd_comparison_test::stub_point] slew load
    set ramp [expr {$slew / 0.6}]
    set window [expr {$deck::settle_base + 1.5 * $ramp + $deck::settle_resistance * $load}]
    foreach {name left status} {settled 0.018 0 unsettled 0.022 1} {
        set resistance [expr {$window / log(1 / $left) / $load}]
        lassign [hd_comparison_test::stub_run $name [list RESISTANCE $resistance WEIGHT 0 SUPPLY 1.8]] \
            got output
        set refused [string match "*hd_comparison: Y of xpg_aoi21_1_s0_a1_0 has not settled in the window*" $output]
        if {$got != $status || $refused != $status} {
            error "$name: exit status $got with '[lrange [split $output \n] end-4 end]'"
        }
    }
}

test hd_comparison_deck_refuses_unknown_supply {
    lassign [hd_comparison_test::stub_run supply {RESISTANCE 10e3 WEIGHT 0 SUPPLY 1.800002}] status output
    expect $status 1
    if {![string match "*hd_comparison: the deck has no corner at a supply of 1.8* V*" $output]} {
        error "ngspice said '[lrange [split $output \n] end-4 end]'"
    }
}

test hd_comparison_ratios_against_twin_both_ways {
    lassign [hd_comparison_test::ratios twin [file join $hd_comparison_test::cases hd_comparison_run.txt] \
        [file join $root tests cases hd_comparison_areas.lib]] status output figures
    expect [list $status [lindex [split $output \n] 0]] [list 0 "pg_nand2_1_s0_d_over_twin = 0.8"]
    hd_comparison_test::expect_figures $figures {
        pg_nand2_1_s0_d_over_twin 0.8
        pg_nand2_1_s1_d_over_twin 1.2
        pg_nand2_1_s1_leakage_over_twin 0.5
        pg_nand2_1_s2_leakage_over_twin 1.25
        pg_nand2_1_s0_leakage_over_twin 250
        pg_nand2_1_s1_energy_over_twin 1.25
        pg_nand2_1_s2_energy_over_twin 0.75
        pg_nor2_1_s0_d_over_twin 0.916667
    }
}

test hd_comparison_ratios_against_s0_both_ways {
    set areas [file join $root tests cases hd_comparison_areas.lib]
    lassign [hd_comparison_test::ratios above [file join $hd_comparison_test::cases hd_comparison_run.txt] $areas] \
        status output above
    expect $status 0
    hd_comparison_test::expect_figures $above {
        pg_nand2_1_s1_delay_added_pct 50
        pg_nand2_1_s1_leakage_saved_pct 99.8
        pg_nand2_1_s1_area_added_pct 25
        pg_nand2_1_s2_area_added_pct -10
        library_s1_delay_added_pct 40
        library_s2_delay_added_pct 20
        library_s1_leakage_saved_pct 99.4
        library_s2_leakage_saved_pct 98.75
        library_s1_area_added_pct 12.5
        library_s2_area_added_pct -5
    }
    set log [hd_comparison_test::log below {
        "pg_nand2_1_s1_d = 1.5E-10" "pg_nand2_1_s1_d = 0.9E-10"
        "pg_nand2_1_s1_leakage = 4.0E-13" "pg_nand2_1_s1_leakage = 3.0E-10"}]
    lassign [hd_comparison_test::ratios below $log $areas] status output below
    expect $status 0
    hd_comparison_test::expect_figures $below {
        pg_nand2_1_s1_delay_added_pct -10
        pg_nand2_1_s1_leakage_saved_pct -50
        library_s1_delay_added_pct 10
    }
    # The committed Liberty gives S0, S1 and S2 one footprint.
    lassign [hd_comparison_test::ratios committed [file join $hd_comparison_test::cases hd_comparison_run.txt]] \
        status output committed
    expect $status 0
    hd_comparison_test::expect_figures $committed {
        pg_nand2_1_s1_area_added_pct 0
        library_s2_area_added_pct 0
    }
}

test hd_comparison_ratios_refuse_bad_logs {
    foreach {name edits reason} {
        missing {"pg_nand2_1_s1_leakage = 4.0E-13\n" ""} "run.log has no figure pg_nand2_1_s1_leakage"
        garbled {"pg_nand2_1_s0_d = 1.0E-10" "pg_nand2_1_s0_d = nan"} "pg_nand2_1_s0_d is 'nan', no number"
        zero {"sky130_fd_sc_hd__nand2_1_leakage = 8.0E-13" "sky130_fd_sc_hd__nand2_1_leakage = 0"}
            "gives sky130_fd_sc_hd__nand2_1_leakage as 0, where a positive number is needed"
    } {
        set edits [lmap edit $edits {subst -nocommands -novariables $edit}]
        lassign [hd_comparison_test::ratios $name [hd_comparison_test::log $name $edits]] status output
        if {$status != 1 || ![string match "ratios: *$reason*" $output]} {
            error "$name: exit status $status with '$output'"
        }
    }
    set empty [hd_comparison_test::log empty {"pg_" "Note: pg_"}]
    lassign [hd_comparison_test::ratios empty $empty] status output
    expect [list $status $output] {1 {ratios: no figure of a pg cell}}
    set folder [run_folder hd_comparison_no_folder]
    lassign [run $folder [info nameofexecutable] [file join $root benches ratios.tcl]] status output
    expect [list $status $output] {1 {ratios: SIGNOFF_DIR is not set; signoff sets it to the run's folder}}
}

# The bench at tt against the Liberty that char/ wrote from its own decks
test hd_comparison_tt_delays_match_liberty {
    set figures [bench::read $hd_comparison_test::bench]
    foreach cell [dict keys [bench::library {s0 s1 s2}]] {
        set group [liberty::read_cell $hd_comparison_test::liberty $cell]
        lassign [describe::load [file join $root cells [regsub {_s[0-2]$} $cell ""].tcl]] - body
        lassign [figures::timing $group [dict get $body inputs]] d rise fall
        foreach kind {d rise fall} {
            hd_comparison_test::near ${cell}_$kind [bench::figure $figures ${cell}_$kind] \
                [expr {[set $kind] * 1e-9}] $hd_comparison_test::delay_tolerance
        }
    }
}

test hd_comparison_tt_leakage_matches_liberty {
    set figures [bench::read $hd_comparison_test::bench]
    lassign [char::configuration $root tt] corner
    foreach cell [dict keys [bench::library {s0 s1 s2}]] {
        lassign [figures::leakage [liberty::read_cell $hd_comparison_test::liberty $cell]] awake asleep
        set power [expr {[string match *_s0 $cell] ? $awake : $asleep}]
        set expected [expr {$power * 1e-9 / [dict get $corner vdd]}]
        hd_comparison_test::near ${cell}_leakage [bench::figure $figures ${cell}_leakage] $expected \
            [expr {$hd_comparison_test::share_tolerance * $expected}]
    }
}

test hd_comparison_tt_energy_matches_liberty {
    set figures [bench::read $hd_comparison_test::bench]
    set cell [liberty::read_cell $hd_comparison_test::liberty pg_nand2_1_s0]
    set energies {}
    foreach input {A B} {
        foreach type {rise_power fall_power} {
            lappend energies [hd_comparison_test::middle_energy $cell $input $type]
        }
    }
    set expected [expr {[tcl::mathop::+ {*}$energies] / [llength $energies] * 1e-12}]
    hd_comparison_test::near pg_nand2_1_s0_energy [bench::figure $figures pg_nand2_1_s0_energy] $expected \
        [expr {$hd_comparison_test::share_tolerance * $expected}]
}
