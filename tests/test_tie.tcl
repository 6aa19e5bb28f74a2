# The sleep-tie cell pg_sleeptie_1: its description, its characterisation,
# its Liberty group and its Verilog model. The second simulations write
# their own deck around the kit's whole model library and compare with what
# char/tie.tcl gives at tt.

source [file join $root char tie.tcl]
source [file join $root char liberty.tcl]
source [file join $root assembly verilog.tcl]

namespace eval tie_test {
    variable cell pg_sleeptie_1
    variable ports {VGND VPWR LO}
    variable twin sky130_fd_sc_hd__conb_1
    # The second simulation forces the output instead of pushing 1 uA into
    # it, so the nMOS sees 10 mV across it, not 1.4 mV. Its linear-region
    # resistance moves by 0.7 % over that, and a factor of 2 is 50 %.
    variable forced 0.01
    variable resistance_share 0.03
    # The two power-ups differ in time step (0.5 ns here, 1 ns there) and in
    # taking the kit's whole library here and its reduced copy there.
    variable peak_share 0.02
    variable runs [dict create]
}

# Records as char/tie.tcl's deck prints them at tt, which the figures
# tests change one field at a time.
proc tie_test::records {} {
    return [dict create \
        leakage [dict create current -1.73472e-18 output -2.04234e-29] \
        resistance [dict create loaded 0.00140106] \
        power-up [dict create peak 1.06427 final 4.22123e-14 low 8.29842e-07 supplied 9e-07]]
}

proc tie_test::setup {} {
    return [dict create vdd 1.8 options gmin=1e-18 load 2.0468]
}

proc tie_test::figures {records} {
    return [tie::figures [setup] $records "pg_sleeptie_1 at tt"]
}

proc tie_test::close_to {value expected} {
    if {abs($value - $expected) > 1e-9 * abs($expected)} {
        error "got $value, expected $expected"
    }
}

proc tie_test::zero {value} {
    if {$value != 0} {
        error "got $value, expected 0"
    }
}

proc tie_test::describe_refusal {name} {
    set path [file join $::root tests cases describe_tie_$name.tcl]
    return [list $path [::refusal [list describe::load $path]]]
}

proc tie_test::number {value} {
    return [string is double -strict $value]
}

# Values of NAMES as ngspice prints them in TEXT, each exactly once.
proc tie_test::measures {text names where} {
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(error|warning)\M} $line] || [string match "*failed*" $line]} {
            error "tie: $where: ngspice says '[string trim $line]'"
        }
    }
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} {
            error "tie: $where: the measure $name is printed [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![number $value]} {
            error "tie: $where: the measure $name is '$value', which is no number"
        }
        dict set values $name $value
    }
    return $values
}

proc tie_test::kit_file {args} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "tie: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A {*}$args]
    if {![file readable $path]} {
        error "tie: no file $path"
    }
    return $path
}

# The result of char/tie.tcl at tt, run once into the run folder.
proc tie_test::reference {} {
    variable runs
    if {![dict exists $runs reference]} {
        dict set runs reference [list [catch {characterise} result] $result]
    }
    lassign [dict get $runs reference] failed result
    if {$failed} {
        error $result
    }
    return $result
}

proc tie_test::characterise {} {
    variable cell
    global root
    set folder [run_folder tie_char]
    set path [file join $folder $cell.tcl]
    lassign [run $root [info nameofexecutable] [file join $root char tie.tcl] $cell tt $path] status output
    if {$status != 0} {
        error "tie: char/tie.tcl ended with status $status: [one_line $output]"
    }
    return [results::read $path {cell kind output resistance peak load}]
}

# The measures of the second deck, run once.
proc tie_test::second {} {
    variable runs
    if {![dict exists $runs second]} {
        dict set runs second [list [catch {simulate} result] $result]
    }
    lassign [dict get $runs second] failed result
    if {$failed} {
        error $result
    }
    return $result
}

proc tie_test::check_ports {netlist} {
    variable cell
    variable ports
    if {![file readable $netlist]} {
        error "tie: no netlist $netlist; make extract writes it"
    }
    set file [open $netlist]
    set text [read $file]
    close $file
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> found]} {
        error "tie: $netlist has no .subckt $cell"
    }
    set found [string toupper [regexp -all -inline {\S+} $found]]
    if {$found ne $ports} {
        error "tie: $netlist has the ports {$found}; the deck is written for {$ports}"
    }
}

# The kit's max_capacitance of the twin's LO at tt, the load of the power-up.
proc tie_test::twin_load {} {
    variable twin
    set library [kit_file libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set pin [liberty::child [liberty::read_cell $library $twin] pin LO]
    return [liberty::attribute $pin max_capacitance]
}

# One deck, three instances: one with 10 mV forced on LO at a steady
# supply, and two powered up over 1 us with the load from LO to VPWR and
# from LO to VGND.
proc tie_test::simulate {} {
    variable cell
    variable forced
    global root
    set folder [run_folder tie_second]
    set file [open [kit_file libs.tech combined spinit]]
    set text [read $file]
    close $file
    set file [open [file join $folder .spiceinit] w]
    puts $file "* Written by tests/test_tie.tcl from [kit_file libs.tech combined spinit]\n$text\nset num_threads=1"
    close $file
    set netlist [file join $root build extracted $cell.spice]
    check_ports $netlist
    set configuration [toml::read [file join $root signoff vuvia.toml]]
    set options [dict get $configuration spice options]
    set load [twin_load]
    set deck [join [list \
        "* Written by tests/test_tie.tcl: $cell output resistance and power-up at tt" \
        ".lib [kit_file libs.tech combined sky130.lib.spice] tt" \
        ".include $netlist" \
        ".options $options" \
        ".temp 25" \
        "Vground vgnd 0 0" \
        "Vsteady steady 0 1.8" \
        "Vramp ramp 0 PWL(0 0 1u 1.8)" \
        "Xforced vgnd steady forced $cell" \
        "Vforce forced 0 $forced" \
        "Xhigh vgnd ramp lo_high $cell" \
        "Chigh lo_high ramp ${load}p" \
        "Xlow vgnd ramp lo_low $cell" \
        "Clow lo_low vgnd ${load}p" \
        ".control" \
        "op" \
        "let r_forced = -$forced / i(vforce)" \
        "print r_forced" \
        "destroy all" \
        "tran 0.5n 3u" \
        "meas tran peak_high max v(lo_high)" \
        "meas tran peak_low max v(lo_low)" \
        "meas tran final_high find v(lo_high) at=3u" \
        "quit" \
        ".endc" \
        ".end"] \n]
    set file [open [file join $folder second.sp] w]
    puts $file $deck
    close $file
    lassign [run $folder ngspice -b second.sp] status output
    set file [open [file join $folder second.log] w]
    puts -nonewline $file $output
    close $file
    if {$status != 0} {
        error "tie: ngspice ended with status $status; see [file join $folder second.log]"
    }
    set values [measures $output {r_forced peak_high peak_low final_high} second.log]
    dict set values load $load
    return $values
}

# Prints ROWS {figure second reference share} side by side, then fails
# naming each figure more than its share apart.
proc tie_test::compare {title rows} {
    puts "$title\n  [format {%-36s %12s %12s %10s} figure second char/tie.tcl difference]"
    set off {}
    foreach row $rows {
        lassign $row figure second reference share
        set difference [expr {($second - $reference) / abs($reference)}]
        puts "  [format {%-36s %12.6g %12.6g %+9.3f%%} $figure $second $reference [expr {100 * $difference}]]"
        if {abs($difference) > $share} {
            lappend off "$figure [format %.6g $second] against [format %.6g $reference]"
        }
    }
    if {[llength $off]} {
        error "tie: more than the share apart: [join $off {; }]"
    }
}

# Description

test tie_describe_accepts_sleeptie {
    lassign [describe::load [file join $root cells pg_sleeptie_1.tcl]] name body kind
    expect $name pg_sleeptie_1
    expect $kind tie
    expect [dict get $body output] LO
    expect [lindex [describe::load [file join $root cells pg_nand2_1.tcl]] 2] gate
}

# Each case of tests/cases/describe_tie_*.tcl with the reason it is refused
test tie_describe_refusals {
    foreach {name reason} {
        pmos_gate {the output LO must be the pmos gate and the nmos drain}
        nmos_gate_rail {the nmos gate must be HOLD, the pmos drain, so that no gate is tied to a rail}
        two_nmos {a tie cell has one nmos device, not 2}
        pmos_source {the pmos device's source is VGND, not VPWR}
        missing_key {the key 'twin' is missing}
        output_rail {the output is the rail VGND}
        zero_width {device MP has width '0'}
        unknown_key {unknown key 'inputs'; the keys are output, twin, pmos, nmos}
    } {
        lassign [tie_test::describe_refusal $name] path message
        expect $message "describe: $path could not be read: cell pg_sleeptie_1: $reason"
    }
}

# Figures

test tie_figures_of_good_records {
    set figures [tie_test::figures [tie_test::records]]
    tie_test::zero [dict get $figures leakage]
    tie_test::close_to [dict get $figures leakage_resolution] 3.24e-8
    tie_test::close_to [dict get $figures resistance] 1.40106
    expect [dict get $figures load] 2.0468
    expect [dict get $figures peak] 1.06427
    tie_test::close_to [dict get $figures low] 829.842
    tie_test::close_to [dict get $figures supplied] 900
}

# The bound is 10 x gmin x VDD, 1.8e-17 A at 1e-18 and 1.8 V.
test tie_figures_leakage_at_the_bound {
    foreach current {1.78e-17 -1.78e-17} {
        set records [tie_test::records]
        dict set records leakage current $current
        tie_test::zero [dict get [tie_test::figures $records] leakage]
    }
    set records [tie_test::records]
    dict set records leakage current 1.82e-17
    tie_test::close_to [dict get [tie_test::figures $records] leakage] [expr {1.82e-17 * 1.8 * 1e9}]
    dict set records leakage current -1.82e-17
    expect [refusal {tie_test::figures $records}] \
        "tie pg_sleeptie_1 at tt: the cell returns 1.82e-17 A into VPWR"
}

test tie_figures_output_in_operating_point {
    set records [tie_test::records]
    foreach output [list [expr {0.005 * 1.8}] [expr {-0.005 * 1.8}]] {
        dict set records leakage output $output
        dict set records resistance loaded [expr {$output + 0.00140106}]
        tie_test::zero [dict get [tie_test::figures $records] leakage]
    }
    dict set records leakage output [expr {0.02 * 1.8}]
    expect [refusal {tie_test::figures $records}] \
        "tie pg_sleeptie_1 at tt: the output sits at 0.036 V in the operating point"
}

test tie_figures_output_after_power_up {
    set records [tie_test::records]
    dict set records power-up final [expr {0.011 * 1.8}]
    expect [refusal {tie_test::figures $records}] \
        "tie pg_sleeptie_1 at tt: the output ends the power-up at 0.0198 V with 2.0468 pF"
}

# The operating point's output counts against the pushed current's.
test tie_figures_resistance_takes_offset_away {
    set records [tie_test::records]
    dict set records leakage output 0.001
    dict set records resistance loaded 0.00240106
    tie_test::close_to [dict get [tie_test::figures $records] resistance] 1.40106
}

test tie_figures_output_low_before_supply {
    set records [tie_test::records]
    dict set records power-up low 8.99e-07
    tie_test::close_to [dict get [tie_test::figures $records] low] 899
    dict set records power-up low 9.01e-07
    expect [refusal {tie_test::figures $records}] \
        "tie pg_sleeptie_1 at tt: with 2.0468 pF the output is still above 10 % of the supply when VPWR reaches 90 %"
}

test tie_figures_refuse_missing_input {
    set records [tie_test::records]
    dict unset records resistance
    expect [refusal {tie_test::figures $records}] "tie pg_sleeptie_1 at tt: no resistance record"
    set records [tie_test::records]
    dict unset records power-up low
    expect [refusal {tie_test::figures $records}] "tie pg_sleeptie_1 at tt: the power-up record has no low"
    set setup [dict replace [tie_test::setup] options reltol=1e-4]
    expect [refusal {tie::figures $setup [tie_test::records] "pg_sleeptie_1 at tt"}] \
        "tie pg_sleeptie_1 at tt: the options 'reltol=1e-4' give no gmin"
}

test tie_log_refuses_garbled_and_cut {
    set path [file join $root tests cases tie_log_garbled.txt]
    expect [refusal {parse::log $path "pg_sleeptie_1 at tt"}] \
        "characterise pg_sleeptie_1 at tt, point 'resistance': cannot read 'stray' in 'record resistance loaded=0.00140106 stray'"
    set path [file join $root tests cases tie_log_cut.txt]
    expect [refusal {parse::log $path "pg_sleeptie_1 at tt"}] \
        "characterise pg_sleeptie_1 at tt, point 'power-up': the deck did not run to its end (ngspice crashed or stopped)"
}

# Second simulations

test tie_second_output_resistance {
    set reference [tie_test::reference]
    set second [tie_test::second]
    tie_test::compare "pg_sleeptie_1 at tt, $tie_test::forced V forced on LO, full models" [list \
        [list "LO resistance (kohm)" [expr {[dict get $second r_forced] / 1e3}] \
            [dict get $reference resistance] $tie_test::resistance_share]]
}

test tie_second_power_up_peak {
    set reference [tie_test::reference]
    set second [tie_test::second]
    # The load is the twin's LO max_capacitance, in both simulations.
    tie_test::close_to [dict get $reference load] [dict get $second load]
    puts "LO after the power-up with the load to VPWR: [dict get $second final_high] V"
    puts "LO peak with the load to VGND: [format %.6g [dict get $second peak_low]] V"
    tie_test::compare "pg_sleeptie_1 at tt, VPWR up over 1 us, [dict get $second load] pF from LO to VPWR, full models" [list \
        [list "LO peak (V)" [dict get $second peak_high] [dict get $reference peak] $tie_test::peak_share]]
    if {2 * [dict get $second peak_low] > [dict get $second peak_high]} {
        error "the peak with the load to VGND, [dict get $second peak_low] V, is not under half of that to VPWR, [dict get $second peak_high] V"
    }
}

# Liberty

proc tie_test::result {} {
    return [dict create cell pg_sleeptie_1 kind tie function_name pg_sleeptie \
        corner {name tt process tt vdd 1.8 temp 25} output LO twin sky130_fd_sc_hd__conb_1 \
        leakage 0.0 load 2.0468]
}

test tie_liberty_group {
    set lines [liberty_writer::tie $root [tie_test::result]]
    set library [lindex [liberty::parse "library (\"test\") \{\n[join $lines \n]\n\}" tie] 0]
    set cell [liberty::child $library cell pg_sleeptie_1]
    expect [lmap pin [liberty::children $cell pg_pin] {lindex [dict get $pin arguments] 0}] {VGND VPWR}
    expect [lmap pin [liberty::children $cell pin] {lindex [dict get $pin arguments] 0}] LO
    set pin [liberty::child $cell pin LO]
    expect [liberty::attribute $pin function] 0
    expect [liberty::attribute $pin direction] output
    expect [liberty::attribute $pin max_capacitance] 2.0468
    expect [liberty::attribute $cell cell_leakage_power] 0
    foreach group [dict get $cell groups] {
        if {[lindex [dict get $group arguments] 0] eq "SLEEP"} {
            error "the tie cell has a [dict get $group type] SLEEP"
        }
    }
}

test tie_liberty_refuses_negative_leakage {
    set result [dict replace [tie_test::result] leakage -0.001]
    expect [refusal {liberty_writer::tie $root $result}] "liberty: cell pg_sleeptie_1: leakage of -0.001 nW"
}

test tie_liberty_refuses_result_without_load {
    set folder [run_folder tie_result]
    set path [file join $folder pg_sleeptie_1.tcl]
    set file [open $path w]
    puts $file "# A tie result without load, written by tests/test_tie.tcl"
    dict for {key value} [dict remove [tie_test::result] load] {
        puts $file [list $key $value]
    }
    close $file
    expect [refusal {liberty_writer::read_result $path}] "results: $path has no load"
}

# Verilog

test tie_verilog_model {
    lassign [describe::load [file join $root cells pg_sleeptie_1.tcl]] name body
    lassign [verilog::tie $name $body] module text
    expect $module pg_sleeptie_1
    foreach part [list \
        "\nmodule pg_sleeptie_1 (\n`ifdef USE_POWER_PINS\n    VGND,\n    VPWR,\n`endif\n    LO\n);\n" \
        "\n`ifdef USE_POWER_PINS\n    input VGND;\n    input VPWR;\n`endif\n    output LO;\n" \
        "\n    assign LO = 1'b0;\nendmodule\n"] {
        if {[string first $part $text] < 0} {
            error "the model has no '[one_line $part]'"
        }
    }
}

test tie_verilog_refuses_liberty {
    set folder [run_folder tie_verilog]
    set script [file join $root assembly verilog.tcl]
    set description [file join $root cells pg_sleeptie_1.tcl]
    lassign [run $folder [info nameofexecutable] $script $description \
        [file join $root lib vuvia__tt_025C_1v80.lib] [file join $folder refused]] status output
    expect [list $status $output] \
        {1 {verilog: pg_sleeptie_1 is a tie cell, whose model takes no Liberty; give -}}
    expect [glob -nocomplain -directory [file join $folder refused] *.v] {}
    lassign [run $folder [info nameofexecutable] $script $description - [file join $folder models]] status output
    expect [list $status $output] {0 {}}
    expect [glob -nocomplain -tails -directory [file join $folder models] *.v] pg_sleeptie_1.v
}

test tie_liberty_refuses_library_of_ties_alone {
    expect [refusal {liberty_writer::library $root [list [tie_test::result]]}] \
        "liberty: no gate among the results, whose slews give default_max_transition"
}
