# The ratios of the hd comparison, which signoff runs after the deck, from
# the project's root, with SIGNOFF_DIR set to the run's folder:
#   tclsh benches/ratios.tcl [LIBERTY]
# Areas are those of our cells in the committed tt Liberty, or in LIBERTY.
# The cells' area is the same at every corner, so the ss run reads it too.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]
source [file join $root assembly describe.tcl]
source [file join $root char liberty_reader.tcl]

namespace eval ratios {
    variable library lib/vuvia__tt_025C_1v80.lib
    variable configurations {s0 s1 s2}
    variable switched {s1 s2}
}

# The functions whose pg cells have figures in FIGURES, in their order.
proc ratios::functions {figures} {
    set functions {}
    foreach name [dict keys $figures] {
        if {[regexp {^(.+)_s[0-2]_(d|rise|fall|leakage|energy)$} $name -> function]
                && $function ni $functions} {
            lappend functions $function
        }
    }
    if {![llength $functions]} {
        error "no figure of a pg cell"
    }
    return $functions
}

# A figure that a ratio reads, which must be above zero.
proc ratios::positive {figures name where} {
    set value [bench::figure $figures $name $where]
    if {$value <= 0} {
        error "$where gives $name as $value, where a positive number is needed"
    }
    return [expr {double($value)}]
}

proc ratios::area {library cell} {
    set value [liberty::attribute [liberty::read_cell $library $cell] area]
    if {![string is double -strict $value] || $value <= 0} {
        error "$library gives $cell the area '$value'"
    }
    return [expr {double($value)}]
}

# The ratios as a list of names and values: each pg cell over its twin, S1
# and S2 over S0, and the library's means of the latter.
proc ratios::compute {figures where library} {
    global root
    variable configurations
    variable switched
    set ratios {}
    set added [dict create]
    foreach function [functions $figures] {
        lassign [describe::load [file join $root cells $function.tcl]] - body
        set twin [dict get $body twin]
        foreach kind {d leakage energy} {
            set reference [positive $figures ${twin}_$kind $where]
            foreach configuration $configurations {
                set cell ${function}_$configuration
                lappend ratios ${cell}_${kind}_over_twin \
                    [expr {[positive $figures ${cell}_$kind $where] / $reference}]
            }
        }
        set base ${function}_s0
        set d0 [positive $figures ${base}_d $where]
        set leakage0 [positive $figures ${base}_leakage $where]
        set area0 [area $library $base]
        foreach configuration $switched {
            set cell ${function}_$configuration
            set values [dict create \
                delay_added_pct [expr {([positive $figures ${cell}_d $where] / $d0 - 1) * 100}] \
                leakage_saved_pct [expr {(1 - [positive $figures ${cell}_leakage $where] / $leakage0) * 100}] \
                area_added_pct [expr {([area $library $cell] / $area0 - 1) * 100}]]
            dict for {kind value} $values {
                lappend ratios ${cell}_$kind $value
                dict lappend added ${configuration}_$kind $value
            }
        }
    }
    dict for {name values} $added {
        lappend ratios library_$name [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    return $ratios
}

proc ratios::main {arguments} {
    global env root
    variable library
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/ratios.tcl \[LIBERTY\]"
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; signoff sets it to the run's folder"
    }
    set log [file join $env(SIGNOFF_DIR) run.log]
    set path [file join $root $library]
    if {[llength $arguments]} {
        set path [lindex $arguments 0]
    }
    foreach {name value} [compute [bench::read $log] $log $path] {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "ratios.tcl"} {
    bench::exit_on_failure ratios {ratios::main $argv}
}
