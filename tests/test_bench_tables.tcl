source [file join $root doc bench_tables.tcl]

namespace eval bench_tables_test {}

proc bench_tables_test::write {path lines} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

# Bench figures of pg_nand2_1 at tt and ss in FOLDER: S1 slower than the
# twin at tt and faster at ss, and at ss every sleeping state in its band.
proc bench_tables_test::benches {folder} {
    foreach {corner s1 wake} {tt 1.25 3.77e-10 ss 0.8 0} {
        set lines {}
        foreach configuration {s0 s1 s2} ratio [list 0.9 $s1 1.1] {
            foreach figure {d leakage energy} {
                lappend lines "pg_nand2_1_${configuration}_${figure}_over_twin = $ratio"
            }
        }
        foreach configuration {s1 s2} {
            lappend lines "library_${configuration}_leakage_saved_pct = 99.26" \
                "library_${configuration}_delay_added_pct = 33.333" "library_${configuration}_area_added_pct = 0"
        }
        write [file join $folder $corner hd_comparison.txt] $lines
        set wakes {}
        set sleeps {}
        foreach configuration {s1 s2} {
            set cell pg_nand2_1_$configuration
            lappend wakes "${cell}_wake_middle = 4.91e-10" "${cell}_wake_largest = 5.53e-09" \
                "${cell}_peak_middle = 9.65e-05" "${cell}_wake_over_estimate_middle = 1.06"
            lappend sleeps "${cell}_above_vpwr = 0.0423" "${cell}_settled_highest = 0.642" \
                "${cell}_wake_from_sleep = $wake"
        }
        write [file join $folder $corner wake.txt] $wakes
        write [file join $folder $corner sleep.txt] $sleeps
    }
}

proc bench_tables_test::row {table index} {
    return [regexp -all -inline {\S+} [lindex [split $table \n] $index]]
}

test bench_tables_give_each_corner_its_own_figure {
    set folder [run_folder bench_tables]
    bench_tables_test::benches $folder
    set figures [bench_tables::figures $folder]
    expect [bench_tables_test::row [bench_tables::twins $figures pg_nand2_1] 4] \
        {pg_nand2_1_s1 1.25 0.800 1.25 0.800 1.25 0.800}
    set paper [bench_tables::paper $figures]
    expect [bench_tables_test::row $paper 3] {S1 at tt, library mean 99.3 33.3 0}
    expect [bench_tables_test::row $paper end-1] {the paper 52 17 8}
    expect [bench_tables_test::row [bench_tables::wake $figures pg_nand2_1] 3] \
        {pg_nand2_1_s1 491 491 5530 5530 96.5 96.5 1.06 1.06}
    expect [bench_tables_test::row [bench_tables::sleep $figures pg_nand2_1] 3] \
        {pg_nand2_1_s1 42.3 42.3 0.642 0.642 377 in band}
}

test bench_tables_refuse_missing_figures {
    set folder [run_folder bench_tables_missing]
    bench_tables_test::benches $folder
    set figures [bench_tables::figures $folder]
    expect [refusal {bench_tables::twins $figures pg_nor2_1}] "hd_comparison at tt has no figure pg_nor2_1_s0_d_over_twin"
    file delete [file join $folder ss sleep.txt]
    expect [refusal {bench_tables::figures $folder}] "no bench log [file join $folder ss sleep.txt]"
}
