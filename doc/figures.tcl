# Prints the table of "vuvia-header: design of the cells" that sets each
# configuration of a function beside its hd twin, at each corner:
#   tclsh doc/figures.tcl pg_nand2_1
# Figures come from lib/ and from the kit's Liberty of the same corner.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char virtual.tcl]
source [file join $root assembly describe.tcl]

namespace eval figures {
    # S1 and S2 over S0 against the power-gated library over the library
    # without power gating, the paper's means over its blocks ("A power-gated
    # via-configurable logic block for structured ASICs", Section V)
    variable paper {leakage_saved 52 delay_added 17 area_added 8}
}

# Middle-point figures of one cell group: d, rise and fall (mean over the
# inputs), input capacitance per input, and SLEEP's where it has one.
proc figures::timing {cell inputs} {
    lassign [virtual::delay $cell] d
    set rise 0.0
    set fall 0.0
    set capacitances {}
    foreach input $inputs {
        set rise [expr {$rise + [lindex [virtual::middle $cell cell_rise $input Y] 2]}]
        set fall [expr {$fall + [lindex [virtual::middle $cell cell_fall $input Y] 2]}]
        lappend capacitances [liberty::attribute [liberty::child $cell pin $input] capacitance]
    }
    set count [llength $inputs]
    set sleep ""
    if {[llength [liberty::children $cell pin SLEEP]]} {
        set sleep [liberty::attribute [liberty::child $cell pin SLEEP] capacitance]
    }
    return [list $d [expr {$rise / $count}] [expr {$fall / $count}] $capacitances $sleep]
}

# Mean leakage in nW over the states awake and over those asleep; a cell
# without SLEEP has no asleep figure.
proc figures::leakage {cell} {
    set awake {}
    set asleep {}
    foreach group [liberty::children $cell leakage_power] {
        set when [liberty::attribute $group when]
        set value [liberty::attribute $group value]
        if {[regexp {(^|&)SLEEP(&|$)} $when]} {
            lappend asleep $value
        } else {
            lappend awake $value
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$awake] / [llength $awake]}]
    if {![llength $asleep]} {
        return [list $mean ""]
    }
    return [list $mean [expr {[tcl::mathop::+ {*}$asleep] / [llength $asleep]}]]
}

# Three significant digits, written out in full.
proc figures::plain {value} {
    if {$value eq ""} {
        return ""
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format %.${digits}f $value]
}

# The lines of an RST simple table of ROWS, the first of them the header.
proc figures::simple_table {rows} {
    set widths [lmap value [lindex $rows 0] {expr {0}}]
    foreach row $rows {
        set widths [lmap value $row width $widths {expr {max($width, [string length $value])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap value $row width $widths {format %-${width}s $value}] "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return $lines
}

proc figures::row {name cell inputs} {
    lassign [timing $cell $inputs] d rise fall capacitances sleep
    lassign [leakage $cell] awake asleep
    set row [list $name [format %.3f [liberty::attribute $cell area]] \
        [format %.1f [expr {$d * 1000}]] [format %.1f [expr {$rise * 1000}]] [format %.1f [expr {$fall * 1000}]] \
        [join [lmap capacitance $capacitances {format %.2f [expr {$capacitance * 1000}]}] " / "]]
    if {$sleep eq ""} {
        lappend row ""
    } else {
        lappend row [format %.2f [expr {$sleep * 1000}]]
    }
    lappend row [plain [expr {$awake * 1000}]]
    if {$asleep eq ""} {
        lappend row ""
    } else {
        lappend row [plain [expr {$asleep * 1000}]]
    }
    return $row
}

proc figures::table {function} {
    global root env
    lassign [describe::load [file join $root cells $function.tcl]] - body
    set inputs [dict get $body inputs]
    set twin [dict get $body twin]
    set lines {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        set library [liberty::read [file join $root lib vuvia__$corner.lib]]
        set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
        lappend lines "" ".. list-table:: $function at $corner, middle slew and load of the twin's grid" \
            "   :header-rows: 1" "" \
            "   * - cell" "     - area (um2)" "     - d (ps)" "     - rise (ps)" "     - fall (ps)" \
            "     - [join $inputs { / }] (fF)" "     - SLEEP (fF)" "     - leakage awake (pW)" "     - asleep (pW)"
        set rows {}
        foreach configuration {s0 s1 s2} {
            lappend rows [row "${function}_$configuration" \
                [liberty::child $library cell ${function}_$configuration] $inputs]
        }
        lappend rows [row $twin [liberty::read_cell $kit $twin] $inputs]
        foreach row $rows {
            lappend lines "   * - [lindex $row 0]"
            foreach value [lrange $row 1 end] {
                lappend lines "     - $value"
            }
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "figures.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh doc/figures.tcl FUNCTION"
        exit 2
    }
    if {[catch {puts [figures::table [lindex $argv 0]]} message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
