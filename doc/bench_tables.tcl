# Prints the tables of "vuvia-header: design of the cells" that give the
# benches' figures at tt and ss, from what make benches collects:
#   tclsh doc/bench_tables.tcl [BENCHES_FOLDER] FUNCTION...

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]
source [file join $root doc figures.tcl]

namespace eval bench_tables {
    variable corners {tt ss}
    variable benches {hd_comparison wake sleep}
}

proc bench_tables::figures {folder} {
    variable corners
    variable benches
    set figures {}
    foreach corner $corners {
        foreach bench $benches {
            dict set figures $corner $bench [bench::read [file join $folder $corner $bench.txt]]
        }
    }
    return $figures
}

# A figure in UNIT (a power of ten), to three significant digits.
proc bench_tables::value {figures corner bench name {unit 1}} {
    set value [bench::figure [dict get $figures $corner $bench] $name "$bench at $corner"]
    if {$value == 0} {
        return 0
    }
    return [figures::plain [expr {$value / $unit}]]
}

# One row a cell of CONFIGURATIONS, one column a figure of COLUMNS at each
# corner. COLUMNS holds the title, unit, bench, figure and scale of each.
proc bench_tables::cells {figures functions configurations columns} {
    variable corners
    set header {cell}
    foreach {title unit bench name scale} $columns {
        foreach corner $corners {
            lappend header [string trimright "$title $corner $unit"]
        }
    }
    set rows [list $header]
    foreach function $functions {
        foreach configuration $configurations {
            set cell ${function}_$configuration
            set row [list $cell]
            foreach {title unit bench name scale} $columns {
                foreach corner $corners {
                    set value [value $figures $corner $bench ${cell}_$name $scale]
                    # The sleep bench gives no wake time where every state's Y already sits in its band.
                    if {$name eq "wake_from_sleep" && $value == 0} {
                        set value "in band"
                    }
                    lappend row $value
                }
            }
            lappend rows $row
        }
    }
    return [join [figures::simple_table $rows] \n]
}

proc bench_tables::twins {figures functions} {
    return [cells $figures $functions {s0 s1 s2} {
        d {} hd_comparison d_over_twin 1
        leakage {} hd_comparison leakage_over_twin 1
        energy {} hd_comparison energy_over_twin 1
    }]
}

proc bench_tables::paper {figures} {
    variable corners
    set paper $figures::paper
    set names {leakage_saved delay_added area_added}
    set rows [list [list "" {*}[lmap name $names {format "%s (%%)" [string map {_ " "} $name]}]]]
    foreach configuration {s1 s2} {
        foreach corner $corners {
            set row [list "S[string index $configuration 1] at $corner, library mean"]
            foreach name $names {
                lappend row [value $figures $corner hd_comparison library_${configuration}_${name}_pct]
            }
            lappend rows $row
        }
    }
    lappend rows [list "the paper" {*}[lmap name $names {dict get $paper $name}]]
    return [join [figures::simple_table $rows] \n]
}

proc bench_tables::wake {figures functions} {
    return [cells $figures $functions {s1 s2} {
        "middle" (ps) wake wake_middle 1e-12
        "largest" (ps) wake wake_largest 1e-12
        "peak" (uA) wake peak_middle 1e-6
        "over estimate" {} wake wake_over_estimate_middle 1
    }]
}

proc bench_tables::sleep {figures functions} {
    return [cells $figures $functions {s1 s2} {
        "above VPWR" (mV) sleep above_vpwr 1e-3
        "settled" (V) sleep settled_highest 1
        "wake" (ps) sleep wake_from_sleep 1e-12
    }]
}

if {[info exists argv0] && [file tail $argv0] eq "bench_tables.tcl"} {
    set folder [file join $root build benches]
    set functions $argv
    if {[llength $argv] && [file isdirectory [lindex $argv 0]]} {
        set folder [lindex $argv 0]
        set functions [lrange $argv 1 end]
    }
    if {![llength $functions]} {
        puts stderr "usage: tclsh doc/bench_tables.tcl \[BENCHES_FOLDER\] FUNCTION..."
        exit 2
    }
    if {[catch {
        set figures [bench_tables::figures $folder]
        foreach table {twins paper wake sleep} {
            if {$table eq "paper"} {
                puts [bench_tables::paper $figures]\n
            } else {
                puts [bench_tables::$table $figures $functions]\n
            }
        }
    } message]} {
        puts stderr "bench_tables: $message"
        exit 1
    }
}
