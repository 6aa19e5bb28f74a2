# The energies of the Liberty that involve SLEEP, which signoff does not
# simulate because the cells are legal only with SLEEP low: the wake-up
# energy of Y from SLEEP, by hand, and SLEEP's pin energy, by a second
# simulation. The deck tests/cases/energy_pg_nand2_1.sp is written by hand
# around the kit's whole model library. Of char/ only the Liberty and TOML
# readers are used.

source [file join $root char liberty_reader.tcl]
source [file join $root char toml.tcl]

namespace eval energy_test {
    variable cells {pg_nand2_1_s1 pg_nand2_1_s2}
    variable ports {A B SLEEP VGND VNB VPB VPWR Y}
    # The corner that the deck is written for
    variable vdd 1.8
    variable temperature 25
    # Edges of SLEEP and the end of every window, in seconds. The rise's
    # window runs from 0 to the second edge, the fall's from there to the
    # end, and the wake-up's from 0 to the end, 4.4 ns after SLEEP falls
    # (the Liberty's middle wake-up delay is 0.27 ns).
    variable first 0.2e-9
    variable second 2.4e-9
    variable end 4.6e-9
    variable step 1e-12
    # An output counts as settled within this share of the supply.
    variable settled 0.02
    # The hand estimate of the wake-up energy lands within this factor of
    # the Liberty's either way, so that a factor of 2 fails. It counts the
    # charge on the capacitance from VVDD and Y to VPWR and VPB, which the
    # supplies take back as the nodes rise, and leaves out SLEEP's coupling
    # into the supplies as it falls. The test prints both beside it.
    variable hand_factor 1.25
    # SLEEP's pin energies are 5 to 5.4 fJ. The two simulations share the
    # models' text, the netlist, the ramp and the load, and differ in time
    # step (1 ps here, 3.9 ps in the harness at the middle point), in their
    # windows and in the Liberty's six digits. Halving this deck's step moves
    # them by under 1 aJ, and the leakage taken off is under 1e-22 J. We
    # allow 0.1 fJ, 2 % of the entries and a quarter of the 0.38 fJ by which
    # S1 and S2 differ, so that swapped cells fail too. A swapped rise and
    # fall fails on its sign.
    variable pin_tolerance 0.1e-15
    # The simulated wake-up energy, 15.6 fJ, is what the supplies give less
    # the load's 29.6 fJ, so 0.2 fJ is 0.4 % of the 45 fJ integrated. Its
    # window here ends 1.4 ns later than the harness's.
    variable wake_tolerance 0.2e-15
    variable figures {charge returned wake rise fall woken awake
        toggle_awake wake_asleep toggle_asleep wake_awake}
    variable run ""
}

proc energy_test::case {name} {
    return [file join $::root tests cases $name]
}

proc energy_test::read_text {path} {
    if {![file readable $path]} {
        error "energy: no file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc energy_test::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# TEXT with each @NAME@ replaced by the value of NAME in FIELDS.
proc energy_test::fill {text fields} {
    dict for {name value} $fields {
        if {[string first @$name@ $text] < 0} {
            error "energy: the deck has no field @$name@"
        }
        set text [string map [list @$name@ $value] $text]
    }
    if {[regexp {@[A-Z]+@} $text field]} {
        error "energy: the deck's field $field is not filled in"
    }
    return $text
}

# The figures NAMES that the deck echoes as "figure NAME VALUE" in OUTPUT.
# A failed measure echoes an empty value and prints an error, and a deck
# that stops early never echoes "end of deck". An integral whose window
# starts past the analysis's end is 0 with a start of nan, and no error.
proc energy_test::figures {output names where} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [regexp -nocase {failed!|\mnan\M|\mwarning\M|timestep too small|no convergence|singular matrix} $line]} {
            error "energy: $where: ngspice says '[string trim $line]'"
        }
    }
    if {[lsearch -exact [split $output \n] "end of deck"] < 0} {
        error "energy: $where: the deck did not run to its end"
    }
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^figure ${name}(?: (.*))?\$" $output]
        if {![llength $found]} {
            error "energy: $where: no figure $name"
        }
        if {[llength $found] > 2} {
            error "energy: $where: the figure $name is echoed [expr {[llength $found] / 2}] times"
        }
        set value [string trim [lindex $found 1]]
        if {![number $value]} {
            error "energy: $where: the figure $name is '$value', which is no number"
        }
        dict set values $name $value
    }
    return $values
}

proc energy_test::settle {value target what} {
    variable settled
    variable vdd
    if {abs($value - $target) > $settled * $vdd} {
        error "energy: $what is $value V at the window's end, not $target V"
    }
}

proc energy_test::within_factor {estimate reference factor what} {
    if {$reference <= 0 || $estimate <= 0} {
        error "energy: $what: [format %.4g $estimate] against [format %.4g $reference], not both positive"
    }
    set ratio [expr {$estimate / $reference}]
    if {$ratio > $factor || $ratio < 1.0 / $factor} {
        error "energy: $what: [format %.4g $estimate] is [format %.3f $ratio] times [format %.4g $reference], past a factor of $factor"
    }
}

proc energy_test::within {value reference tolerance what} {
    if {abs($value - $reference) > $tolerance} {
        error "energy: $what: [format %.4g $value] against [format %.4g $reference], more than [format %.3g $tolerance] apart"
    }
}

proc energy_test::same_sign {value reference what} {
    if {$value == 0 || $reference == 0 || ($value < 0) != ($reference < 0)} {
        error "energy: $what: [format %.4g $value] and [format %.4g $reference] differ in sign"
    }
}

# Energy from the supplies over a window from START to END, less the
# leakage BEFORE the edge's middle and AFTER it.
proc energy_test::energy {charge before after start middle end} {
    variable vdd
    return [expr {$vdd * ($charge - $before * ($middle - $start) - $after * ($end - $middle))}]
}

proc energy_test::options {path} {
    set configuration [toml::read $path]
    if {![dict exists $configuration spice options]} {
        error "energy: $path has no \[spice\] options"
    }
    set options [dict get $configuration spice options]
    if {[string trim $options] eq ""} {
        error "energy: the \[spice\] options of $path are empty"
    }
    return $options
}

proc energy_test::kit_file {folder name} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "energy: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech $folder $name]
    if {![file readable $path]} {
        error "energy: no file $path"
    }
    return $path
}

proc energy_test::check_ports {netlist cell} {
    variable ports
    set text [read_text $netlist]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> found]} {
        error "energy: $netlist has no .subckt $cell"
    }
    set found [string toupper [regexp -all -inline {\S+} $found]]
    if {$found ne $ports} {
        error "energy: $netlist has the ports {$found}; the deck is written for {$ports}"
    }
}

# The library at PATH, whose corner and units must be the deck's.
proc energy_test::library {path} {
    variable vdd
    variable temperature
    set library [liberty::read $path]
    foreach {name value} [list nom_voltage $vdd nom_temperature $temperature] {
        set given [liberty::attribute $library $name]
        if {![number $given] || $given != $value} {
            error "energy: $path has $name $given; the deck is written for $value"
        }
    }
    foreach {name value} {time_unit 1ns voltage_unit 1V capacitive_load_unit {1 pf}} {
        set given [liberty::attribute $library $name]
        if {[string tolower $given] ne [string tolower $value]} {
            error "energy: $path has $name {$given}, not {$value}"
        }
    }
    return $library
}

proc energy_test::middle_entry {table what} {
    set values [liberty::numbers [liberty::attribute $table values]]
    if {[llength $values] == 1} {
        set values [lindex $values 0]
        if {[llength $values] != 7} {
            error "energy: $what has [llength $values] entries, not 7"
        }
        return [lindex $values 3]
    }
    if {[llength $values] != 7 || [llength [lindex $values 3]] != 7} {
        error "energy: $what is no 7 by 7 table"
    }
    return [lindex $values 3 3]
}

proc energy_test::axis {table name what} {
    set values [lindex [liberty::numbers [liberty::attribute $table $name]] 0]
    if {[llength $values] != 7} {
        error "energy: the $name of $what has [llength $values] entries, not 7"
    }
    return [lindex $values 3]
}

# The middle entries of CELL in LIBRARY, in J, s and F: SLEEP's rise and
# fall pin energies and the wake-up energy of Y from SLEEP, with the
# middle slew and load, which must agree between the tables.
proc energy_test::middle {library cell} {
    set group [liberty::child $library cell $cell]
    set sleep [liberty::child [liberty::child $group pin SLEEP] internal_power]
    set found {}
    foreach power [liberty::children [liberty::child $group pin Y] internal_power] {
        if {[liberty::has $power related_pin] && [liberty::attribute $power related_pin] eq "SLEEP"} {
            lappend found $power
        }
    }
    if {[llength $found] != 1} {
        error "energy: $cell has [llength $found] internal_power groups of Y related to SLEEP, not 1"
    }
    set wake [liberty::child [lindex $found 0] rise_power]
    set result [dict create]
    foreach {key table what} [list rise [liberty::child $sleep rise_power] "$cell SLEEP rise_power" \
        fall [liberty::child $sleep fall_power] "$cell SLEEP fall_power" \
        wake $wake "$cell Y rise_power from SLEEP"] {
        set value [middle_entry $table $what]
        dict set result $key [expr {$value * 1e-12}]
        set slew [axis $table index_1 $what]
        if {[info exists first_slew] && $slew != $first_slew} {
            error "energy: the middle slew of $what is $slew ns, of SLEEP rise_power $first_slew ns"
        }
        set first_slew $slew
    }
    dict set result slew [expr {$first_slew * 1e-9}]
    dict set result load [expr {[axis $wake index_2 "$cell Y rise_power from SLEEP"] * 1e-12}]
    return $result
}

proc energy_test::committed {} {
    return [library [file join $::root lib vuvia__tt_025C_1v80.lib]]
}

# The figures of each cell from one run of the deck, made once.
proc energy_test::results {} {
    variable run
    if {$run eq ""} {
        set run [list [catch {simulate} result] $result]
    }
    lassign $run failed result
    if {$failed} {
        error $result
    }
    return $result
}

proc energy_test::simulate {} {
    variable cells
    variable figures
    variable first
    variable second
    variable end
    variable step
    global root
    set library [committed]
    set middle [middle $library [lindex $cells 0]]
    foreach cell [lrange $cells 1 end] {
        set other [middle $library $cell]
        foreach key {slew load} {
            if {[dict get $other $key] != [dict get $middle $key]} {
                error "energy: the middle $key of $cell differs from [lindex $cells 0]'s"
            }
        }
    }
    set extracted [file join $root build extracted]
    foreach cell $cells {
        check_ports [file join $extracted $cell.spice] $cell
    }
    set folder [run_folder energy]
    set spinit [kit_file ngspice spinit]
    set file [open [file join $folder .spiceinit] w]
    puts $file "* Written by tests/test_energy.tcl from $spinit\n[read_text $spinit]\nset num_threads=1"
    close $file
    # A straight ramp's 20 to 80 % slew is 0.6 of its length.
    set fields [dict create MODELS [kit_file combined sky130.lib.spice] EXTRACTED $extracted \
        OPTIONS [options [file join $root signoff vuvia.toml]] \
        RAMP [format %.7g [expr {[dict get $middle slew] / 0.6}]] \
        LOAD [format %.7g [dict get $middle load]] \
        FIRST $first SECOND $second END $end STEP $step]
    set text [fill [read_text [case energy_pg_nand2_1.sp]] $fields]
    set file [open [file join $folder deck.sp] w]
    puts $file "* Filled in by tests/test_energy.tcl from tests/cases/energy_pg_nand2_1.sp"
    puts -nonewline $file $text
    close $file
    lassign [run $folder ngspice -b deck.sp] status output
    set file [open [file join $folder deck.log] w]
    puts -nonewline $file $output
    close $file
    if {$status != 0} {
        error "energy: ngspice ended with status $status; see [file join $folder deck.log]"
    }
    set names {}
    foreach cell $cells {
        regexp {_(s[0-9])$} $cell -> suffix
        foreach figure $figures {
            lappend names ${figure}_$suffix
        }
    }
    set values [figures $output $names [file join $folder deck.log]]
    set result [dict create]
    foreach cell $cells {
        regexp {_(s[0-9])$} $cell -> suffix
        foreach figure $figures {
            dict set result $cell $figure [dict get $values ${figure}_$suffix]
        }
        dict set result $cell liberty [middle $library $cell]
    }
    return $result
}

# SLEEP's rise and fall energies of one cell's figures, in J.
proc energy_test::pin_energies {figures} {
    variable vdd
    variable first
    variable second
    variable end
    dict with figures {}
    settle $awake $vdd "Y of the cell whose SLEEP toggles"
    set ramp [expr {[dict get $liberty slew] / 0.6}]
    set rise [energy $rise $toggle_awake $toggle_asleep 0 [expr {$first + $ramp / 2}] $second]
    set fall [energy $fall $toggle_asleep $toggle_awake $second [expr {$second + $ramp / 2}] $end]
    return [list $rise $fall]
}

proc energy_test::print {title rows} {
    puts "$title\n  [format {%-34s %12s %12s} figure {this test} Liberty]"
    foreach row $rows {
        lassign $row figure value reference
        if {$reference eq ""} {
            puts "  [format {%-34s %12.4f} $figure [expr {$value * 1e15}]]"
        } else {
            puts "  [format {%-34s %12.4f %12.4f} $figure [expr {$value * 1e15}] [expr {$reference * 1e15}]]"
        }
    }
}

test energy_fill_refuses_missing_and_unfilled_fields {
    expect [energy_test::fill "x @A@ y @B@" {A 1 B 2}] "x 1 y 2"
    expect [refusal {energy_test::fill "x @A@" {A 1 B 2}}] "energy: the deck has no field @B@"
    expect [refusal {energy_test::fill "x @A@ @C@" {A 1}}] "energy: the deck's field @C@ is not filled in"
}

test energy_output_refuses_failed_missing_garbled_and_cut {
    set names {rise_s1 fall_s1 woken_s1}
    set good [energy_test::read_text [energy_test::case energy_output_good.out]]
    expect [energy_test::figures $good $names good] {rise_s1 -2.96306E-15 fall_s1 2.96318E-15 woken_s1 1.79994}
    foreach {name expected} {
        energy_output_failed.out "energy: failed: ngspice says 'meas tran woken_s1 find v(y_wake_s1) at=4.7e-09 failed!'"
        energy_output_clipped.out "energy: clipped: ngspice says 'fall_s1             =  0.00000e+00 from=  nan to=  4.60000e-09'"
        energy_output_garbled.out "energy: garbled: the figure rise_s1 is 's1', which is no number"
        energy_output_cut.out "energy: cut: the deck did not run to its end"
        energy_output_missing.out "energy: missing: no figure fall_s1"
        energy_output_twice.out "energy: twice: the figure rise_s1 is echoed 2 times"
    } {
        set text [energy_test::read_text [energy_test::case $name]]
        regexp {^energy_output_(.*)\.out$} $name -> where
        expect [refusal {energy_test::figures $text $names $where}] $expected
    }
    expect [refusal {energy_test::figures "" $names empty}] "energy: empty: the deck did not run to its end"
    set path [energy_test::case energy_output_none.out]
    expect [refusal {energy_test::read_text $path}] "energy: no file $path"
}

test energy_limits_just_inside_and_past {
    # The hand estimate within a factor of 1.25, either way
    energy_test::within_factor 12.49 10 1.25 hand
    energy_test::within_factor 8.001 10 1.25 hand
    expect [refusal {energy_test::within_factor 12.51 10 1.25 hand}] \
        "energy: hand: 12.51 is 1.251 times 10, past a factor of 1.25"
    expect [refusal {energy_test::within_factor 7.999 10 1.25 hand}] \
        "energy: hand: 7.999 is 0.800 times 10, past a factor of 1.25"
    expect [refusal {energy_test::within_factor 10 -10 1.25 hand}] \
        "energy: hand: 10 against -10, not both positive"
    # Pin energies within 0.1 fJ, either way
    energy_test::within -5.3999e-15 -5.3e-15 0.1e-15 pin
    energy_test::within -5.2001e-15 -5.3e-15 0.1e-15 pin
    expect [refusal {energy_test::within -5.4001e-15 -5.3e-15 0.1e-15 pin}] \
        "energy: pin: -5.4e-15 against -5.3e-15, more than 1e-16 apart"
    expect [refusal {energy_test::within -5.1999e-15 -5.3e-15 0.1e-15 pin}] \
        "energy: pin: -5.2e-15 against -5.3e-15, more than 1e-16 apart"
    energy_test::same_sign -1e-18 -5e-15 sign
    energy_test::same_sign 5e-15 1e-18 sign
    expect [refusal {energy_test::same_sign 5.3e-15 -5.3e-15 sign}] \
        "energy: sign: 5.3e-15 and -5.3e-15 differ in sign"
    expect [refusal {energy_test::same_sign -5.3e-15 5.3e-15 sign}] \
        "energy: sign: -5.3e-15 and 5.3e-15 differ in sign"
    expect [refusal {energy_test::same_sign 0 5.3e-15 sign}] \
        "energy: sign: 0 and 5.3e-15 differ in sign"
    # Settled within 2 % of 1.8 V, 0.036 V
    energy_test::settle 1.7641 1.8 Y
    energy_test::settle 0.0359 0 Y
    expect [refusal {energy_test::settle 1.7639 1.8 Y}] "energy: Y is 1.7639 V at the window's end, not 1.8 V"
    expect [refusal {energy_test::settle 0.0361 0 Y}] "energy: Y is 0.0361 V at the window's end, not 0 V"
}

test energy_leakage_by_hand {
    # 10 fC over 2 ns with 1 nA before the middle (0.5 ns) and 2 nA after:
    # 1.8 V x (10e-15 - 0.5e-9 x 1e-9 - 1.5e-9 x 2e-9) = 1.79937e-14 J
    set value [energy_test::energy 10e-15 1e-9 2e-9 0 0.5e-9 2e-9]
    if {abs($value - 1.79937e-14) > 1e-24} {
        error "energy $value, by hand 1.79937e-14"
    }
}

test energy_library_refuses_other_corner_and_tables {
    set path [energy_test::case energy_other_voltage.lib]
    expect [refusal {energy_test::library $path}] "energy: $path has nom_voltage 1.6; the deck is written for 1.8"
    set library [liberty::read [energy_test::case energy_no_wake.lib]]
    expect [refusal {energy_test::middle $library pg_nand2_1_s1}] \
        "energy: pg_nand2_1_s1 has 0 internal_power groups of Y related to SLEEP, not 1"
    expect [refusal {energy_test::middle $library pg_nand2_1_s2}] \
        "energy: pg_nand2_1_s2 SLEEP fall_power has 6 entries, not 7"
}

# The wake-up starts from VVDD and Y discharged, SLEEP falling, and the
# inputs that the harness picks as the slowest start, A high and B low. Its
# internal energy is taken by hand as the charge that moves VVDD and Y
# together from 0 to VDD while SLEEP stays high, times VDD. With A high the
# nMOS between Y and n1 conducts, so that charge holds n1's too, which the
# start discharges and the wake-up charges to a threshold below VDD. S1's
# cut header keeps its drain d2 at VPWR through its off channel, so the
# start does not discharge it and it is not counted.
test energy_wake_by_hand {
    variable ::energy_test::hand_factor
    variable ::energy_test::vdd
    set results [energy_test::results]
    set rows {}
    set off {}
    foreach cell $::energy_test::cells {
        set figures [dict get $results $cell]
        set hand [expr {[dict get $figures charge] * $vdd}]
        set returned [expr {-[dict get $figures returned] * $vdd}]
        set reference [dict get $figures liberty wake]
        lappend rows [list "$cell by hand" $hand $reference] \
            [list "  of which VPWR and VPB take back" $returned {}] \
            [list "  SLEEP's fall, not counted" [lindex [energy_test::pin_energies $figures] 1] {}]
        if {[catch {energy_test::within_factor $hand $reference $hand_factor "$cell wake-up"} message]} {
            lappend off $message
        }
    }
    energy_test::print "Wake-up energy from SLEEP at the middle point by hand, fJ" $rows
    if {[llength $off]} {
        error [join $off "; "]
    }
}

test energy_sleep_pin_second_simulation {
    variable ::energy_test::pin_tolerance
    set results [energy_test::results]
    set rows {}
    set off {}
    foreach cell $::energy_test::cells {
        set figures [dict get $results $cell]
        lassign [energy_test::pin_energies $figures] rise fall
        foreach edge {rise fall} value [list $rise $fall] {
            set reference [dict get $figures liberty $edge]
            lappend rows [list "$cell SLEEP $edge" $value $reference]
            foreach check [list [list same_sign $value $reference] \
                [list within $value $reference $pin_tolerance]] {
                if {[catch {energy_test::[lindex $check 0] {*}[lrange $check 1 end] "$cell SLEEP $edge"} message]} {
                    lappend off $message
                }
            }
        }
    }
    energy_test::print "SLEEP's pin energy at the middle slew, fJ" $rows
    if {[llength $off]} {
        error [join $off "; "]
    }
}

test energy_wake_second_simulation {
    variable ::energy_test::wake_tolerance
    variable ::energy_test::vdd
    variable ::energy_test::first
    variable ::energy_test::end
    set results [energy_test::results]
    set rows {}
    set off {}
    foreach cell $::energy_test::cells {
        set figures [dict get $results $cell]
        dict with figures {}
        energy_test::settle $woken $vdd "Y of $cell after waking"
        set ramp [expr {[dict get $liberty slew] / 0.6}]
        set value [expr {[energy_test::energy $wake $wake_asleep $wake_awake 0 \
            [expr {$first + $ramp / 2}] $end] - [dict get $liberty load] * $vdd * $vdd}]
        set reference [dict get $liberty wake]
        lappend rows [list "$cell simulated" $value $reference]
        if {[catch {energy_test::within $value $reference $wake_tolerance "$cell wake-up"} message]} {
            lappend off $message
        }
    }
    energy_test::print "Wake-up energy from SLEEP at the middle point, simulated, fJ" $rows
    if {[llength $off]} {
        error [join $off "; "]
    }
}
