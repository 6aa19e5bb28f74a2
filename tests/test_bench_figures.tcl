source [file join $root benches bench.tcl]

namespace eval bench_figures_test {}

# Writes TEXT to PATH, with its folders; the logs are made here because
# the project keeps no .log file.
proc bench_figures_test::write {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# Two benches at tt as signoff sim leaves them: hd_comparison with a post
# script, wake without.
proc bench_figures_test::spec {folder} {
    set spec [file join $folder spec]
    write [file join $spec hd_comparison tt run.log] \
        "Note: the lines of ngspice around the figures are passed over\npg_nand2_1_s0_d = 1.2e-10\n pg_nand2_1_s1_d   =  1.5e-10\nNo. of Data Rows : 1\n"
    write [file join $spec hd_comparison tt post.log] "pg_nand2_1_s1_d_over_twin = 1.25\n"
    write [file join $spec wake tt run.log] "pg_nand2_1_s1_wake_middle = 2.0e-10\n"
    return $spec
}

test bench_read_takes_figures_only {
    set spec [bench_figures_test::spec [run_folder bench_read]]
    expect [bench::read [file join $spec hd_comparison tt run.log]] {pg_nand2_1_s0_d 1.2e-10 pg_nand2_1_s1_d 1.5e-10}
}

test bench_read_refuses_bad_logs {
    set folder [run_folder bench_read_refusals]
    foreach {name text reason} {
        garbled "pg_nand2_1_s0_d = 1.2e-10\npg_nand2_1_s1_d = nan\n" "line 2: pg_nand2_1_s1_d is 'nan', no number"
        twice "pg_nand2_1_s0_d = 1.2e-10\npg_nand2_1_s0_d = 1.3e-10\n" "line 2: pg_nand2_1_s0_d is given twice"
        trailing "pg_nand2_1_s1_peak_middle = 1.2e-04 at= 3.4e-10\n" \
            "line 1: pg_nand2_1_s1_peak_middle is '1.2e-04 at= 3.4e-10', no number"
    } {
        set path [bench_figures_test::write [file join $folder $name.log] $text]
        set message [refusal {bench::read $path}]
        if {[string first $reason $message] < 0} {
            error "$name: '$message'"
        }
    }
    expect [refusal {bench::read [file join $folder nothing_here.log]}] \
        "no bench log [file join $folder nothing_here.log]"
}

test bench_read_number_grammar {
    set folder [run_folder bench_number_grammar]
    set path [file join $folder run.log]
    foreach {value accepted} {1.5e-10 1 -3 1 .5 1 2. 1 +4E+02 1 inf 0 1.5e 0 0x10 0 1,5 0 {} 0} {
        bench_figures_test::write $path "figure = $value\n"
        expect [list $value [expr {![catch {bench::read $path}]}]] [list $value $accepted]
    }
}

test bench_figure_names_what_is_missing {
    set figures [dict create pg_nand2_1_s1_d 1.5e-10]
    expect [bench::figure $figures pg_nand2_1_s1_d] 1.5e-10
    expect [refusal {bench::figure $figures pg_nand2_1_s2_d build/benches/tt/hd_comparison.txt}] \
        "build/benches/tt/hd_comparison.txt has no figure pg_nand2_1_s2_d"
    expect [refusal {bench::figure $figures pg_nand2_1_s2_d}] "no figure pg_nand2_1_s2_d"
}

test bench_collect_joins_deck_and_post {
    set folder [run_folder bench_collect]
    set output [file join $folder tt hd_comparison.txt]
    bench::collect $output tt [bench_figures_test::spec $folder] {hd_comparison wake}
    set file [open $output]
    set lines [split [string trimright [read $file] \n] \n]
    close $file
    expect [lrange $lines 1 end] [list \
        "pg_nand2_1_s0_d = 1.2e-10" \
        "pg_nand2_1_s1_d = 1.5e-10" \
        "pg_nand2_1_s1_d_over_twin = 1.25" \
        "pg_nand2_1_s1_wake_middle = 2.0e-10"]
    expect [bench::read $output] [dict create pg_nand2_1_s0_d 1.2e-10 pg_nand2_1_s1_d 1.5e-10 \
        pg_nand2_1_s1_d_over_twin 1.25 pg_nand2_1_s1_wake_middle 2.0e-10]
}

test bench_collect_refuses_what_is_not_there {
    set folder [run_folder bench_collect_refusals]
    set spec [bench_figures_test::spec $folder]
    set output [file join $folder out.txt]
    foreach {corner benches reason} {
        tt {} "no bench given"
        tt {sleep} "no bench log"
        ss {hd_comparison} "no bench log"
        tt {wake wake} "pg_nand2_1_s1_wake_middle is given twice"
    } {
        set message [refusal {bench::collect $output $corner $spec $benches}]
        if {[string first $reason $message] < 0} {
            error "$corner $benches: '$message'"
        }
    }
    bench_figures_test::write [file join $spec sleep tt run.log] "Note: no figure here\n"
    expect [refusal {bench::collect $output tt $spec sleep}] "bench sleep printed no figure at tt"
    expect [file exists $output] 0
}

test bench_collect_command_fails_on_a_bad_log {
    set folder [run_folder bench_collect_command]
    set spec [bench_figures_test::spec $folder]
    set program [list [info nameofexecutable] [file join $root benches bench.tcl]]
    lassign [run $folder {*}$program collect out.txt tt $spec sleep] status output
    expect $status 1
    if {![string match "bench: no bench log *sleep/tt/run.log" $output]} {
        error "got '$output'"
    }
    lassign [run $folder {*}$program collect out.txt] status output
    expect $status 2
}
