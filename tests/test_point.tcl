# Second simulations of pg_nand2_1_s1 at tt, at the middle grid point, of
# the figures that signoff does not re-simulate: d, the SLEEP pin and the
# wake-up arc. The decks in tests/cases are written by hand around the
# kit's whole model library. Of char/ only the Liberty and TOML readers
# are used.

source [file join $root char liberty_reader.tcl]
source [file join $root char toml.tcl]

namespace eval point {
    variable cell pg_nand2_1_s1
    variable ports {A B SLEEP VGND VNB VPB VPWR Y}
    # The corner and the middle point that the decks are written for.
    variable vdd 1.8
    variable temperature 25
    variable slew 0.1224740
    variable load 0.0091278700
    # Delays and slews may differ by 2 %. Both simulations take the same
    # models, netlist, ramp and thresholds. They differ in time step (1 ps
    # here, while the harness holds its step to under 0.5 ps of delay, 0.5 %
    # of the fastest delay compared) and by the Liberty's six digits. A
    # factor of 2 is 50 % off and a swapped rise and fall 45 % or more.
    variable delay_share 0.02
    # Capacitances and energies may differ by 2 %. The charge windows
    # differ, and the leakage that the harness takes off an energy is under
    # 1e-10 of it (the Liberty's 2e-5 nW over a window of a few ns). SLEEP's
    # rise and fall energies differ in sign, so a swap is caught.
    variable charge_share 0.02
    variable arcs {a_fall a_rise b_fall b_rise}
    variable sleep_measures {sleep_rise_input sleep_fall_input sleep_rise_vpwr sleep_fall_vpwr
        sleep_rise_vpb sleep_fall_vpb sleep_output_awake sleep_output_asleep sleep_output_end}
    variable wake_states {01 10 00}
    variable wake_measures {wake_01 slew_01 start_01 end_01 wake_10 slew_10 start_10 end_10
        wake_00 slew_00 start_00 end_00}
    variable folder ""
    variable runs [dict create]
}

# TEXT with each @NAME@ replaced by the value of NAME in FIELDS.
proc point::fill {text fields} {
    dict for {name value} $fields {
        if {[string first @$name@ $text] < 0} {
            error "point: the deck has no field @$name@"
        }
        set text [string map [list @$name@ $value] $text]
    }
    if {[regexp {@[A-Z]+@} $text field]} {
        error "point: the deck's field $field is not filled in"
    }
    return $text
}

proc point::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# The measures NAMES as ngspice prints them in TEXT.
proc point::measures {text names where} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [string match "*failed!*" $line]} {
            error "point: $where: ngspice says '[string trim $line]'"
        }
    }
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
        if {![llength $found]} {
            error "point: $where: no measure $name"
        }
        if {[llength $found] > 2} {
            error "point: $where: the measure $name is printed [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        if {![number $value]} {
            error "point: $where: the measure $name is '$value', which is no number"
        }
        dict set values $name $value
    }
    return $values
}

# Index of the greatest of VALUES; the first of equal ones.
proc point::slowest {values} {
    if {![llength $values]} {
        error "point: no values to pick the slowest from"
    }
    set best 0
    set index 0
    foreach value $values {
        if {![number $value]} {
            error "point: '$value' is no number"
        }
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

proc point::within {simulated reference share} {
    foreach value [list $simulated $reference] {
        if {![number $value]} {
            error "point: '$value' is no number"
        }
    }
    if {$reference == 0} {
        error "point: a reference of 0 takes no share"
    }
    return [expr {abs($simulated - $reference) <= $share * abs($reference)}]
}

# Prints ROWS {figure simulated liberty share} side by side, then fails
# naming each figure that is off by more than its share.
proc point::compare {title rows} {
    puts "$title\n  [format {%-32s %12s %12s %10s} figure ngspice Liberty difference]"
    set off {}
    foreach row $rows {
        lassign $row figure simulated reference share
        set inside [within $simulated $reference $share]
        set difference [expr {100.0 * ($simulated - $reference) / abs($reference)}]
        puts "  [format {%-32s %12.6g %12.6g %+9.3f%%} $figure $simulated $reference $difference]"
        if {!$inside} {
            lappend off "$figure [format %.6g $simulated] against [format %.6g $reference]"
        }
    }
    if {[llength $off]} {
        error "point: more than the share apart: [join $off {; }]"
    }
}

proc point::kit_file {name} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "point: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined $name]
    if {![file readable $path]} {
        error "point: no file $path"
    }
    return $path
}

# The simulator options of a sign-off configuration.
proc point::options {path} {
    set configuration [toml::read $path]
    if {![dict exists $configuration spice options]} {
        error "point: $path has no \[spice\] options"
    }
    set options [dict get $configuration spice options]
    if {[string trim $options] eq ""} {
        error "point: the \[spice\] options of $path are empty"
    }
    return $options
}

# The decks connect the cell in the port order given above.
proc point::check_ports {netlist} {
    variable cell
    variable ports
    if {![file readable $netlist]} {
        error "point: no netlist $netlist; make lib extracts it"
    }
    set file [open $netlist]
    set text [read $file]
    close $file
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> found]} {
        error "point: $netlist has no .subckt $cell"
    }
    set found [string toupper [regexp -all -inline {\S+} $found]]
    if {$found ne $ports} {
        error "point: $netlist has the ports {$found}; the decks are written for {$ports}"
    }
}

# The cell's group in the Liberty at PATH, whose corner, units and
# thresholds must be those the decks are written for.
proc point::library {path} {
    variable cell
    variable vdd
    variable temperature
    set library [liberty::read $path]
    foreach {name value} [list nom_voltage $vdd nom_temperature $temperature \
        input_threshold_pct_rise 50 input_threshold_pct_fall 50 \
        output_threshold_pct_rise 50 output_threshold_pct_fall 50 \
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 \
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 \
        slew_derate_from_library 1] {
        set given [liberty::attribute $library $name]
        if {![number $given] || $given != $value} {
            error "point: $path has $name $given; the decks are written for $value"
        }
    }
    foreach {name value} {time_unit 1ns capacitive_load_unit {1 pf}} {
        set given [liberty::attribute $library $name]
        if {[string tolower $given] ne $value} {
            error "point: $path has $name {$given}, not {$value}"
        }
    }
    return [liberty::child $library cell $cell]
}

proc point::middle_of {values expected what} {
    if {[llength $values] != 7} {
        error "point: the $what axis has [llength $values] entries, not 7"
    }
    set value [lindex $values 3]
    if {abs($value - $expected) > 1e-6 * $expected} {
        error "point: the middle $what of the table is $value, not the deck's $expected"
    }
}

# The middle entry of the table TYPE of the arc from RELATED to Y.
proc point::middle {cell related type} {
    variable slew
    variable load
    lassign [liberty::table $cell Y $related $type] slews loads rows
    middle_of $slews $slew slew
    middle_of $loads $load load
    set value [lindex $rows 3 3]
    if {![number $value]} {
        error "point: the $type table from $related has no middle entry"
    }
    return $value
}

# The middle entry of PIN's internal_power table TYPE.
proc point::pin_energy {cell pin type} {
    variable slew
    set power [liberty::child [liberty::child $cell pin $pin] internal_power]
    set table [liberty::child $power $type]
    middle_of [lindex [liberty::numbers [liberty::attribute $table index_1]] 0] $slew slew
    set value [lindex [liberty::numbers [liberty::attribute $table values]] 0 3]
    if {![number $value]} {
        error "point: the $type table of $pin has no middle entry"
    }
    return $value
}

proc point::pin_attribute {cell pin name} {
    set value [liberty::attribute [liberty::child $cell pin $pin] $name]
    if {![number $value]} {
        error "point: the $name of $pin is '$value', which is no number"
    }
    return $value
}

proc point::committed {} {
    variable committed
    if {![info exists committed]} {
        set committed [library [file join $::root lib vuvia__tt_025C_1v80.lib]]
    }
    return $committed
}

# The measures of one run of a deck, made once: DECK is the deck's name in
# tests/cases and MODELS names the model file, full or reduced.
proc point::results {deck models names} {
    variable runs
    set key $deck.$models
    if {![dict exists $runs $key]} {
        dict set runs $key [list [catch {simulate $deck $models $names} result] $result]
    }
    lassign [dict get $runs $key] failed result
    if {$failed} {
        error $result
    }
    return $result
}

proc point::simulate {deck models names} {
    variable folder
    variable cell
    global root
    if {$folder eq ""} {
        set folder [run_folder point]
        set file [open [kit_file spinit]]
        set text [read $file]
        close $file
        set file [open [file join $folder .spiceinit] w]
        puts $file "* Written by tests/test_point.tcl from [kit_file spinit]\n$text\nset num_threads=1"
        close $file
    }
    switch -- $models {
        full {
            set line ".lib [kit_file sky130.lib.spice] tt"
        }
        reduced {
            set path [file join $root build char tt $cell models.spice]
            if {![file readable $path]} {
                error "point: no reduced model file $path; make lib writes it"
            }
            set line ".include $path"
        }
        default {
            error "point: no model file '$models'"
        }
    }
    set netlist [file join $root build extracted $cell.spice]
    check_ports $netlist
    set fields [dict create MODELS $line NETLIST $netlist \
        OPTIONS [options [file join $root signoff vuvia.toml]]]
    set file [open [file join $root tests cases $deck.sp]]
    set text [read $file]
    close $file
    set name $deck.$models
    set file [open [file join $folder $name.sp] w]
    puts $file "* Filled in by tests/test_point.tcl from tests/cases/$deck.sp"
    puts -nonewline $file [fill $text $fields]
    close $file
    lassign [run $folder ngspice -b $name.sp] status output
    set file [open [file join $folder $name.log] w]
    puts -nonewline $file $output
    close $file
    if {$status != 0} {
        error "point: ngspice ended with status $status; see [file join $folder $name.log]"
    }
    return [measures $output $names $name.log]
}

proc point::awake {} {
    variable arcs
    variable sleep_measures
    return [results point_pg_nand2_1_s1 full [concat $arcs $sleep_measures]]
}

proc point::case {name} {
    return [file join $::root tests cases $name]
}

proc point::case_text {name} {
    set file [open [case $name]]
    set text [read $file]
    close $file
    return $text
}

test point_fill_refuses_missing_and_unfilled_fields {
    expect [point::fill "x @A@ y @B@" {A 1 B 2}] "x 1 y 2"
    expect [refusal {point::fill "x @A@" {A 1 B 2}}] "point: the deck has no field @B@"
    expect [refusal {point::fill "x @A@ @C@" {A 1}}] "point: the deck's field @C@ is not filled in"
}

test point_measures_refuses_failed_missing_twice_garbled {
    set names {a_fall a_rise}
    expect [refusal {point::measures [point::case_text point_measure_failed.out] $names failed}] \
        "point: failed: ngspice says 'Error: measure  a_fall  trig(TRIG) : out of interval'"
    expect [refusal {point::measures [point::case_text point_measure_missing.out] $names missing}] \
        "point: missing: no measure a_fall"
    expect [refusal {point::measures [point::case_text point_measure_twice.out] $names twice}] \
        "point: twice: the measure a_rise is printed 2 times"
    expect [refusal {point::measures [point::case_text point_measure_garbled.out] $names garbled}] \
        "point: garbled: the measure a_fall is 'nan', which is no number"
    expect [point::measures [point::case_text point_measure_twice.out] a_fall twice] {a_fall 1.087848e-10}
}

test point_slowest_in_both_orders {
    expect [point::slowest {1.0e-10 2.0e-10}] 1
    expect [point::slowest {2.0e-10 1.0e-10}] 0
    expect [point::slowest {2.0e-10 2.0e-10 1.0e-10}] 0
    expect [refusal {point::slowest {}}] "point: no values to pick the slowest from"
    expect [refusal {point::slowest {1 x}}] "point: 'x' is no number"
}

test point_within_just_inside_and_past {
    expect [point::within 101.99 100 0.02] 1
    expect [point::within 98.01 100 0.02] 1
    expect [point::within 102.01 100 0.02] 0
    expect [point::within 97.99 100 0.02] 0
    expect [point::within -0.00533 -0.00533 0.02] 1
    expect [point::within 0.00533 -0.00533 0.02] 0
    expect [refusal {point::within 1 0 0.02}] "point: a reference of 0 takes no share"
    expect [refusal {point::within nan 1 0.02}] "point: 'nan' is no number"
    expect [refusal {point::compare "two figures, one 3 % off" {{d 103 100 0.02} {e 100 100 0.02}}}] \
        "point: more than the share apart: d 103 against 100"
}

test point_library_refuses_other_thresholds_grid_and_file {
    set path [point::case point_thresholds.lib]
    expect [refusal {point::library $path}] \
        "point: $path has slew_lower_threshold_pct_rise 10; the decks are written for 20"
    set cell [point::library [point::case point_off_grid.lib]]
    expect [refusal {point::middle $cell A cell_rise}] \
        "point: the middle slew of the table is 0.1, not the deck's 0.1224740"
    expect [refusal {point::middle $cell B cell_rise}] \
        "liberty: cell pg_nand2_1_s1 has no cell_rise table from B to Y"
    set path [point::case point_nothing.lib]
    expect [refusal {point::library $path}] "liberty: no file $path"
}

test point_refuses_missing_options_and_other_ports {
    set path [point::case point_no_spice.toml]
    expect [refusal {point::options $path}] "point: $path has no \[spice\] options"
    set path [point::case point_nothing.toml]
    expect [refusal {point::options $path}] "toml: no file $path"
    set path [point::case point_ports.spice]
    expect [refusal {point::check_ports $path}] \
        "point: $path has the ports {B A SLEEP VGND VNB VPB VPWR Y}; the decks are written for {A B SLEEP VGND VNB VPB VPWR Y}"
}

test point_pg_nand2_1_s1_delays {
    set cell [point::committed]
    set measures [point::awake]
    set share $point::delay_share
    set rows {}
    set simulated 0
    set reference 0
    foreach pin {A B} {
        foreach edge {fall rise} {
            set value [expr {[dict get $measures [string tolower $pin]_$edge] * 1e9}]
            set entry [point::middle $cell $pin cell_$edge]
            lappend rows [list "$pin to Y cell_$edge (ns)" $value $entry $share]
            set simulated [expr {$simulated + $value / 4}]
            set reference [expr {$reference + $entry / 4}]
        }
    }
    lappend rows [list "d (ns)" $simulated $reference $share]
    point::compare "pg_nand2_1_s1 at tt, slew 0.1224740 ns, load 0.0091278700 pF, full models" $rows
}

test point_pg_nand2_1_s1_sleep_pin {
    set cell [point::committed]
    set measures [point::awake]
    dict with measures {}
    set vdd $point::vdd
    set share $point::charge_share
    foreach {name value} [list awake $sleep_output_awake end $sleep_output_end] {
        if {abs($value - $vdd) > 0.02 * $vdd} {
            error "Y is at $value V when SLEEP is low ($name), not at VDD"
        }
    }
    # A current into a source's positive node is positive, so the charge a
    # source delivers is minus its integral.
    set rise_capacitance [expr {-$sleep_rise_input / $vdd * 1e12}]
    set fall_capacitance [expr {$sleep_fall_input / $vdd * 1e12}]
    set rise_energy [expr {-$vdd * ($sleep_rise_vpwr + $sleep_rise_vpb) * 1e12}]
    set fall_energy [expr {-$vdd * ($sleep_fall_vpwr + $sleep_fall_vpb) * 1e12}]
    puts "Y at the end of sleep: $sleep_output_asleep V"
    point::compare "pg_nand2_1_s1 SLEEP pin at tt, A and B low, slew 0.1224740 ns, full models" [list \
        [list "SLEEP rise_capacitance (pF)" $rise_capacitance \
            [point::pin_attribute $cell SLEEP rise_capacitance] $share] \
        [list "SLEEP fall_capacitance (pF)" $fall_capacitance \
            [point::pin_attribute $cell SLEEP fall_capacitance] $share] \
        [list "SLEEP rise_power (pJ)" $rise_energy \
            [point::pin_energy $cell SLEEP rise_power] $share] \
        [list "SLEEP fall_power (pJ)" $fall_energy \
            [point::pin_energy $cell SLEEP fall_power] $share]]
}

test point_pg_nand2_1_s1_wake {
    set cell [point::committed]
    set measures [point::results point_pg_nand2_1_s1_wake full $point::wake_measures]
    set vdd $point::vdd
    set delays {}
    foreach state $point::wake_states {
        set start [dict get $measures start_$state]
        set end [dict get $measures end_$state]
        if {abs($start) > 0.02 * $vdd || abs($end - $vdd) > 0.02 * $vdd} {
            error "Y of state AB=$state runs from $start V to $end V, not from 0 to VDD"
        }
        lappend delays [dict get $measures wake_$state]
        puts "wake-up with A B = [split $state {}]: [format %.6g [expr {[dict get $measures wake_$state] * 1e9}]] ns"
    }
    set state [lindex $point::wake_states [point::slowest $delays]]
    set share $point::delay_share
    point::compare "pg_nand2_1_s1 SLEEP to Y at tt, slowest state A B = [split $state {}], full models" [list \
        [list "SLEEP to Y cell_rise (ns)" [expr {[dict get $measures wake_$state] * 1e9}] \
            [point::middle $cell SLEEP cell_rise] $share] \
        [list "SLEEP to Y rise_transition (ns)" [expr {[dict get $measures slew_$state] * 1e9}] \
            [point::middle $cell SLEEP rise_transition] $share]]
}

# The harness simulates with the kit's models reduced to three FET
# subcircuits. Both decks with those give every printed digit of the full
# library's run.
test point_pg_nand2_1_s1_reduced_models {
    set decks [list point_pg_nand2_1_s1 [concat $point::arcs $point::sleep_measures] \
        point_pg_nand2_1_s1_wake $point::wake_measures]
    set differ {}
    puts "pg_nand2_1_s1 at tt, full and reduced models\n  [format {%-20s %14s %14s} measure full reduced]"
    foreach {deck names} $decks {
        set full [point::results $deck full $names]
        set reduced [point::results $deck reduced $names]
        foreach name $names {
            puts "  [format {%-20s %14s %14s} $name [dict get $full $name] [dict get $reduced $name]]"
            if {[dict get $full $name] ne [dict get $reduced $name]} {
                lappend differ $name
            }
        }
    }
    if {[llength $differ]} {
        error "the reduced models change [join $differ {, }]"
    }
}
