source [file join $root doc datasheets.tcl]

namespace eval datasheets_test {
    variable benches [file join $::root tests cases datasheets_benches]
}

# Exit status and output of doc/datasheets.tcl.
proc datasheets_test::generate {folder args} {
    return [run $folder [info nameofexecutable] [file join $::root doc datasheets.tcl] {*}$args]
}

# The rows of the list-table TITLE in PAGE: label -> values, one a column.
proc datasheets_test::table {page title} {
    set lines [split [file_text $page] \n]
    set start [lsearch -exact $lines ".. list-table:: $title"]
    if {$start < 0} {
        error "[file tail $page] has no table '$title'"
    }
    set rows [dict create]
    set label ""
    foreach line [lrange $lines $start+1 end] {
        if {[regexp {^   \* - (.*)$} $line -> label]} {
            dict set rows $label {}
        } elseif {[regexp {^     -(?: (.*))?$} $line -> value]} {
            dict lappend rows $label $value
        } elseif {$label ne "" && ![string match "   *" $line]} {
            break
        }
    }
    return $rows
}

proc datasheets_test::near {what actual expected tolerance {source "the Liberty file"}} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is '$actual' on the page, $expected in $source"
    }
}

# The paragraph of PAGE that opens with START.
proc datasheets_test::paragraph {page start} {
    foreach paragraph [split [string map [list \n\n \x00] [file_text $page]] \x00] {
        if {[string first $start $paragraph] == 0} {
            return $paragraph
        }
    }
    error "[file tail $page] has no paragraph opening with '$start'"
}

# The ratios to the twin and the changes against S0 on the page of
# pg_nand2_1, each equal to its figure in the hd comparison case at its
# corner within the page's rounding.
proc datasheets_test::bench_tables {page} {
    set twin sky130_fd_sc_hd__nand2_1
    set over [table $page "pg_nand2_1 over $twin in one simulation"]
    set paper [table $page "pg_nand2_1 beside the paper"]
    expect [dict get $over "over the twin's"] {S0 S1 S2}
    expect [dict get $paper figure] {{S1 at tt} {S2 at tt} {S1 at ss} {S2 at ss} paper}
    foreach corner {tt ss} {
        set path [file join $datasheets_test::benches $corner hd_comparison.txt]
        set figures [bench::read $path]
        foreach kind {d leakage energy} {
            foreach configuration {s0 s1 s2} value [dict get $over "$kind at $corner"] {
                set expected [dict get $figures pg_nand2_1_${configuration}_${kind}_over_twin]
                near "$configuration's $kind over the twin's at $corner" $value $expected [expr {0.005 * $expected}] $path
            }
        }
        set column [expr {$corner eq "tt" ? 0 : 2}]
        foreach kind {leakage_saved delay_added area_added} label {"leakage saved (%)" "delay added (%)" "area added (%)"} {
            foreach configuration {s1 s2} value [lrange [dict get $paper $label] $column $column+1] {
                near "$configuration's $label at $corner" $value \
                    [dict get $figures pg_nand2_1_${configuration}_${kind}_pct] 0.051 $path
            }
        }
    }
    foreach label {"leakage saved (%)" "delay added (%)" "area added (%)"} value {52 17 8} {
        expect [lindex [dict get $paper $label] end] $value
    }
}

test datasheets_figures_equal_liberty {
    built_gds
    set folder [run_folder datasheets_figures]
    lassign [datasheets_test::generate $folder -benches $datasheets_test::benches $folder pg_nand2_1] status output
    expect $status 0
    set rows [datasheets_test::table [file join $folder pg_nand2_1.rst] "pg_nand2_1 at tt_025C_1v80"]
    expect [dict get $rows figure] {S0 S1 S2 sky130_fd_sc_hd__nand2_1}
    set column 1

    # The S1 cell read apart from the generator's procs
    set library [liberty::read [file join $root lib vuvia__tt_025C_1v80.lib]]
    set cell [liberty::child $library cell pg_nand2_1_s1]
    foreach type {cell_rise cell_fall} {
        set sum 0.0
        foreach input {A B} {
            set sum [expr {$sum + [lindex [virtual::middle $cell $type $input Y] 2]}]
        }
        dict set mean $type [expr {$sum / 2 * 1000}]
    }
    set awake {}
    set asleep {}
    foreach group [liberty::children $cell leakage_power] {
        if {[string match *!SLEEP* [liberty::attribute $group when]]} {
            lappend awake [liberty::attribute $group value]
        } else {
            lappend asleep [liberty::attribute $group value]
        }
    }
    expect [list [llength $awake] [llength $asleep]] {4 4}
    set rise [dict get $mean cell_rise]
    set fall [dict get $mean cell_fall]
    datasheets_test::near "rise" [lindex [dict get $rows "rise (ps)"] $column] $rise 0.051
    datasheets_test::near "fall" [lindex [dict get $rows "fall (ps)"] $column] $fall 0.051
    datasheets_test::near "d" [lindex [dict get $rows "d (ps)"] $column] [expr {($rise + $fall) / 2}] 0.051
    lassign [split [lindex [dict get $rows "A / B capacitance (fF)"] $column] /] a b
    datasheets_test::near "A's capacitance" [string trim $a] \
        [expr {[liberty::attribute [liberty::child $cell pin A] capacitance] * 1000}] 0.0051
    datasheets_test::near "B's capacitance" [string trim $b] \
        [expr {[liberty::attribute [liberty::child $cell pin B] capacitance] * 1000}] 0.0051
    datasheets_test::near "SLEEP's capacitance" [lindex [dict get $rows "SLEEP capacitance (fF)"] $column] \
        [expr {[liberty::attribute [liberty::child $cell pin SLEEP] capacitance] * 1000}] 0.0051
    foreach label {"leakage awake (pW)" "leakage asleep (pW)"} values [list $awake $asleep] {
        set expected [expr {[tcl::mathop::+ {*}$values] / 4 * 1000}]
        datasheets_test::near $label [lindex [dict get $rows $label] $column] $expected [expr {0.005 * $expected}]
    }
    datasheets_test::near "wake-up at the middle load" [lindex [dict get $rows "wake-up, middle load (ps)"] $column] 234 0
    expect [lmap value [dict get $rows "wake-up, largest load (ps)"] {expr {$value eq ""}}] {1 0 0 1}
    expect [lindex [dict get $rows "leakage asleep (pW)"] 0] ""

    # The plotted curve passes through d at the middle load
    lassign [datasheets::curve $cell {A B}] slew loads delays
    lassign [virtual::delay $cell] d middle_slew middle_load
    expect [list $slew [lindex $loads 3]] [list $middle_slew $middle_load]
    datasheets_test::near "the plot's middle point" [lindex $delays 3] $d 1e-12
}

test datasheets_bench_figures_on_the_page {
    built_gds
    set folder [run_folder datasheets_bench_figures]
    lassign [datasheets_test::generate $folder -benches $datasheets_test::benches $folder pg_nand2_1] status output
    expect [list $status $output] {0 {}}
    set page [file join $folder pg_nand2_1.rst]
    datasheets_test::bench_tables $page
    set tt [bench::read [file join $datasheets_test::benches tt hd_comparison.txt]]
    set ss [bench::read [file join $datasheets_test::benches ss hd_comparison.txt]]

    # S0 against the twin: 0.87 of its d and 171 times its leakage at tt
    set choice [datasheets_test::paragraph $page "In the hd comparison bench at tt,"]
    if {![regexp {S0, .* is ([0-9.]+) % faster than its twin and leaks ([0-9.]+) times as much awake} $choice -> faster times]} {
        error "the paragraph under Configurations compares S0 with its twin thus: $choice"
    }
    datasheets_test::near "S0's lead over the twin" $faster [expr {100 * (1 - [dict get $tt pg_nand2_1_s0_d_over_twin])}] 0.051 hd_comparison.txt
    datasheets_test::near "S0's leakage over the twin's" $times [dict get $tt pg_nand2_1_s0_leakage_over_twin] 0.5 hd_comparison.txt

    # The twin's d and leakage in the bench, the leakage a current times VDD
    set sources [datasheets_test::paragraph $page "The tables under Figures take the twin's figures"]
    if {![regexp {its d is [0-9.]+ ps in the kit's Liberty and ([0-9.]+) ps in the bench at tt, and [0-9.]+ and ([0-9.]+) ps at ss, and its awake leakage [0-9.]+ pW and ([0-9.]+) pW at tt, and [0-9.]+ and ([0-9.]+) pW at ss} $sources -> d_tt d_ss leakage_tt leakage_ss]} {
        error "the twin's sources are given thus: $sources"
    }
    datasheets_test::near "the twin's d at tt" $d_tt [expr {[dict get $tt sky130_fd_sc_hd__nand2_1_d] * 1e12}] 0.051 hd_comparison.txt
    datasheets_test::near "the twin's d at ss" $d_ss [expr {[dict get $ss sky130_fd_sc_hd__nand2_1_d] * 1e12}] 0.051 hd_comparison.txt
    datasheets_test::near "the twin's leakage at tt" $leakage_tt [expr {[dict get $tt sky130_fd_sc_hd__nand2_1_leakage] * 1.8e12}] 0.0051 hd_comparison.txt
    datasheets_test::near "the twin's leakage at ss" $leakage_ss [expr {[dict get $ss sky130_fd_sc_hd__nand2_1_leakage] * 1.6e12}] 0.051 hd_comparison.txt

    # The sleep case, with every state in the band at ss
    set isolation [datasheets_test::paragraph $page "Isolation."]
    foreach expected {
        "the highest Y over the input states is 0.638 V (S1) and 0.789 V (S2) at tt, and 1.57 and 1.58 V at ss,"
        "Y rises above VPWR by up to 42.1 mV (S1) and 60.3 mV (S2) at tt, and 29.4 and 42.4 mV at ss."
        "drains away over milliseconds"
        "come from tests/cases/datasheets_benches/tt/sleep.txt and tests/cases/datasheets_benches/ss/sleep.txt,"
    } {
        if {[string first $expected $isolation] < 0} {
            error "the isolation paragraph lacks '$expected': $isolation"
        }
    }
    set waking [datasheets_test::paragraph $page "Waking."]
    foreach expected {
        "At tt that takes 374 ps (S1) and 268 ps (S2)."
        "At ss, Y of S1 and S2 already stood within that band in every input state when SLEEP fell."
    } {
        if {[string first $expected $waking] < 0} {
            error "the waking paragraph lacks '$expected': $waking"
        }
    }
    if {[regexp {[^0-9.]0 ps} $waking]} {
        error "the waking paragraph prints a wake-up of 0 ps: $waking"
    }
    if {[string first "S1 and S2 add no area." [datasheets_test::paragraph $page "\"A power-gated"]] < 0} {
        error "the paper's section does not say why S1 and S2 add no area"
    }
}

test datasheets_refuse_bad_inputs {
    built_gds
    set folder [run_folder datasheets_refusals]
    set cases {
        missing_figure wake {"pg_nand2_1_s2_wake_largest = 1.98e-09\n" ""}
            "benches/tt/wake.txt has no figure pg_nand2_1_s2_wake_largest"
        garbled_figure wake {"pg_nand2_1_s1_wake_middle = 2.34e-10" "pg_nand2_1_s1_wake_middle = fast"}
            "pg_nand2_1_s1_wake_middle is 'fast', no number"
        negative_figure wake {"pg_nand2_1_s1_wake_middle = 2.34e-10" "pg_nand2_1_s1_wake_middle = -2.34e-10"}
            "gives pg_nand2_1_s1_wake_middle as -2.34e-10, no wake-up time"
        missing_ratio hd_comparison {"pg_nand2_1_s0_d_over_twin = 0.87\n" ""}
            "benches/tt/hd_comparison.txt has no figure pg_nand2_1_s0_d_over_twin"
        garbled_ratio hd_comparison {"pg_nand2_1_s1_leakage_over_twin = 0.84" "pg_nand2_1_s1_leakage_over_twin = 0.84x"}
            "pg_nand2_1_s1_leakage_over_twin is '0.84x', no number"
        zero_ratio hd_comparison {"pg_nand2_1_s2_energy_over_twin = 0.98" "pg_nand2_1_s2_energy_over_twin = 0"}
            "gives pg_nand2_1_s2_energy_over_twin as 0, no ratio"
        missing_change hd_comparison {"pg_nand2_1_s2_area_added_pct = 0\n" ""}
            "benches/tt/hd_comparison.txt has no figure pg_nand2_1_s2_area_added_pct"
        garbled_change hd_comparison {"pg_nand2_1_s1_delay_added_pct = 40.2" "pg_nand2_1_s1_delay_added_pct = 40.2 %"}
            "pg_nand2_1_s1_delay_added_pct is '40.2 %', no number"
        missing_twin hd_comparison {"sky130_fd_sc_hd__nand2_1_leakage = 8.1e-13\n" ""}
            "benches/tt/hd_comparison.txt has no figure sky130_fd_sc_hd__nand2_1_leakage"
        missing_level sleep {"pg_nand2_1_s2_settled_highest = 0.789\n" ""}
            "benches/tt/sleep.txt has no figure pg_nand2_1_s2_settled_highest"
        garbled_level sleep {"pg_nand2_1_s1_above_vpwr = 0.0421" "pg_nand2_1_s1_above_vpwr = 0.0421 V"}
            "pg_nand2_1_s1_above_vpwr is '0.0421 V', no number"
        no_rise_above_vpwr sleep {"pg_nand2_1_s1_above_vpwr = 0.0421" "pg_nand2_1_s1_above_vpwr = 0"}
            "gives pg_nand2_1_s1_above_vpwr as 0, where the page explains a rise of Y above VPWR"
        missing_wake_from_sleep sleep {"pg_nand2_1_s1_wake_from_sleep = 3.74e-10\n" ""}
            "benches/tt/sleep.txt has no figure pg_nand2_1_s1_wake_from_sleep"
        negative_wake_from_sleep sleep {"pg_nand2_1_s1_wake_from_sleep = 3.74e-10" "pg_nand2_1_s1_wake_from_sleep = -1e-15"}
            "gives pg_nand2_1_s1_wake_from_sleep as -1e-15, no time"
        missing_cell liberty {{cell ("pg_nand2_1_s2")} {cell ("pg_nand2_1_s9")}}
            "has 0 cells pg_nand2_1_s2; one is expected"
        leakage_unit liberty {{leakage_power_unit : "1nW";} {leakage_power_unit : "1pW";}}
            "has the leakage_power_unit 1pW, where the datasheets read 1nW"
        time_unit liberty {{time_unit : "1ns";} {time_unit : "1ps";}}
            "has the time_unit 1ps, where the datasheets read 1ns"
    }
    foreach {name kind edits reason} $cases {
        set inputs [run_folder datasheets_refusals/$name]
        file mkdir [file join $inputs lib]
        foreach corner {tt ss} {
            file mkdir [file join $inputs benches $corner]
            foreach bench {wake hd_comparison sleep} {
                set case [file join $datasheets_test::benches $corner $bench.txt]
                set path [file join $inputs benches $corner $bench.txt]
                if {$corner eq "tt" && $bench eq $kind} {
                    edited_copy $case $edits $path
                } else {
                    file copy $case $path
                }
            }
        }
        foreach library {vuvia__tt_025C_1v80.lib vuvia__ss_100C_1v60.lib} {
            file copy [file join $root lib $library] [file join $inputs lib]
        }
        if {$kind eq "liberty"} {
            set path [file join $inputs lib vuvia__tt_025C_1v80.lib]
            edited_copy $path $edits $path
        }
        set output [file join $inputs output]
        lassign [datasheets_test::generate $folder -benches [file join $inputs benches] -libraries [file join $inputs lib] \
            $output pg_nand2_1] status message
        if {$status != 1 || ![string match "datasheets: *$reason*" $message]} {
            error "$name: exit status $status with '$message'"
        }
        expect [glob -nocomplain -directory $output *] {}
    }

    # A bench file missing at one corner
    foreach {name absent} {no_hd_comparison ss/hd_comparison.txt no_sleep tt/sleep.txt} {
        set benches [run_folder datasheets_refusals/$name]
        foreach corner {tt ss} {
            file copy [file join $datasheets_test::benches $corner] $benches
        }
        file delete [file join $benches $absent]
        set output [file join $benches output]
        lassign [datasheets_test::generate $folder -benches $benches $output pg_nand2_1] status message
        if {$status != 1 || ![string match "datasheets: no bench figures */$absent; make benches writes them" $message]} {
            error "$name: exit status $status with '$message'"
        }
        expect [glob -nocomplain -directory $output *] {}
    }
    set output [file join $folder output]
    foreach {name functions expected reason} {
        no_bench_file {pg_nand2_1} 1 "no bench figures *nowhere/tt/wake.txt; make benches writes them"
        tie {pg_sleeptie_1} 1 "pg_sleeptie_1 is a tie cell"
        unknown {pg_nothing_1} 1 "no description at"
        twice {pg_nand2_1 pg_nand2_1} 1 "a function is given twice"
        none {} 2 "usage: tclsh doc/datasheets.tcl *"
    } {
        set benches $datasheets_test::benches
        if {$name eq "no_bench_file"} {
            set benches [file join $folder nowhere]
        }
        lassign [datasheets_test::generate $folder -benches $benches $output {*}$functions] status message
        if {$status != $expected || ![string match "*$reason*" $message]} {
            error "$name: exit status $status with '$message'"
        }
        expect [glob -nocomplain -directory $output *] {}
    }
}

test datasheets_write_one_page_per_function {
    built_gds
    set folder [run_folder datasheets_pages]
    lassign [datasheets_test::generate $folder -benches $datasheets_test::benches $folder pg_nor2_1 pg_oai21_1] status output
    expect [list $status $output] {0 {}}
    set expected {}
    foreach function {pg_nor2_1 pg_oai21_1} {
        lappend expected $function.rst ${function}_delay.png ${function}_layout.png
        set file [open [file join $folder $function.rst]]
        set lines [split [read $file] \n]
        close $file
        if {![string match ".. Generated by doc/datasheets.tcl from cells/$function.tcl, *" [lindex $lines 0]]} {
            error "$function.rst opens with '[lindex $lines 0]'"
        }
        expect [lrange $lines 3 4] [list $function [string repeat = [string length $function]]]
        foreach picture [list ${function}_delay.png ${function}_layout.png] {
            set path [file join $folder $picture]
            if {[file size $path] > 100 * 1024} {
                error "$picture takes [file size $path] bytes"
            }
            set file [open $path rb]
            set png [read $file]
            close $file
            if {[string first "tEXtComment\0Generated by doc/" $png] < 0} {
                error "$picture names no generator"
            }
        }
    }
    expect [lsort [lmap path [glob -directory $folder *] {file tail $path}]] [lsort $expected]

    # At ss the nor2 case times S1 and finds S2's Y in the band, and adds area
    set page [file join $folder pg_nor2_1.rst]
    set waking [datasheets_test::paragraph $page "Waking."]
    set expected "At ss that takes 210 ps (S1), and Y of S2 already stood within that band in every input state when SLEEP fell."
    if {[string first $expected $waking] < 0} {
        error "pg_nor2_1's waking paragraph lacks '$expected': $waking"
    }
    if {[string first "add no area" [datasheets_test::paragraph $page "\"A power-gated"]] >= 0} {
        error "pg_nor2_1's page says S1 and S2 add no area, where the case adds 2.5 % at ss"
    }
}

test datasheets_pictures_keep_their_limit {
    built_gds
    set folder [run_folder datasheets_limit]
    set layout [file join $root build gds pg_nand2_1_s1.gds]
    lassign [python $folder [file join $root doc picture.py] $layout first.png 640 100] status output
    expect $status 0
    set size [file size [file join $folder first.png]]
    set below [expr {($size - 1) / 1024}]
    lassign [python $folder [file join $root doc picture.py] $layout over.png 640 $below] status output
    if {$status != 1 || ![string match "picture: over.png takes $size bytes, over the [expr {$below * 1024}] allowed" $output]} {
        error "a limit of $below kB for $size bytes: exit status $status with '$output'"
    }
    expect [glob -nocomplain -directory $folder over.png*] {}
    lassign [python $folder [file join $root doc picture.py] $layout at.png 640 [expr {$below + 1}]] status output
    expect $status 0

    set plot [file join $folder plot.png]
    foreach {bytes expected} [list [expr {100 * 1024}] 0 [expr {100 * 1024 + 1}] 1] {
        set file [open $plot wb]
        puts -nonewline $file [string repeat x $bytes]
        close $file
        expect [catch {datasheets::check_size $plot}] $expected
    }
}
