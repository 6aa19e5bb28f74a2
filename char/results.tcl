# Tables from the records of one deck, in Liberty's units: ns, pF, pJ, nW.
# A table is a dict from "slew load" index pairs to values; a pin table
# over slew alone uses the slew index.

namespace eval results {}

# Index of the greatest of VALUES; the first of equal ones.
# A result file as char/characterise.tcl writes it, a key and a value a
# line, as a dict. Each of KEYS must be there.
proc results::read {path keys} {
    if {![file readable $path]} {
        error "results: no characterisation result $path"
    }
    set file [open $path]
    set text [::read $file]
    close $file
    set result [dict create]
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "results: $path holds the line '[string range $line 0 60]', which is no key and value"
        }
        dict set result {*}$line
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "results: $path has no $key"
        }
    }
    return $result
}

# A state as a sorted list, for lookups.
proc results::key {state} {
    return [lsort -stride 2 -index 0 $state]
}

# The leakage current of the inputs of STATE with SLEEP at ASLEEP.
proc results::current {state asleep where} {
    variable currents
    set key [key [dict merge $state [dict create SLEEP $asleep]]]
    if {![dict exists $currents $key]} {
        error "characterise $where: no leakage of the state $key"
    }
    return [dict get $currents $key]
}

proc results::slowest {values} {
    if {![llength $values]} {
        error "results: no values to pick the slowest from"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}

proc results::record {records label where} {
    if {![dict exists $records $label]} {
        error "characterise $where: no record of point '$label'"
    }
    return [dict get $records $label]
}

proc results::table_names {edge} {
    if {$edge eq "rise"} {
        return {cell_rise rise_transition rise_power}
    }
    return {cell_fall fall_transition fall_power}
}

# Energy drawn from VPWR and VPB over a window, less the leakage before and
# after the edge's middle and the load's CV^2 where the supplies charge it.
proc results::energy {vdd charge before after start middle end charged} {
    set leakage [expr {$before * ($middle - $start) + $after * ($end - $middle)}]
    return [expr {$vdd * ($charge - $leakage) - $charged * $vdd * $vdd}]
}

proc results::settled {value target vdd where label what} {
    if {abs($value - $target) > $char::settled * $vdd} {
        error "characterise $where, point '$label': $what is [format %.4g $value] V, not settled at [format %.4g $target] V; the window is too short"
    }
}

# The states a probe chose for each field of FIELDS, or 0 for a single state.
proc results::choices {records kind pin count fields probe where} {
    set chosen {}
    foreach field $fields {
        if {$count == 1} {
            lappend chosen 0
            continue
        }
        set values {}
        for {set state 0} {$state < $count} {incr state} {
            set fields_of [record $records [list probe_$kind $pin $state {*}$probe] $where]
            lappend values [dict get $fields_of $field]
        }
        lappend chosen [slowest $values]
    }
    return $chosen
}

# Energies subtract the leakage of the states before and after each edge,
# from the operating points of the leakage task: a transient's current at
# one time point rings under the trapezoidal rule and is no leakage figure.
proc results::build {setup tasks records where} {
    variable currents
    set vdd [dict get $setup vdd]
    set tables [dict create arcs {} pins {} wake {} leakage {}]
    set currents [dict create]
    foreach task $tasks {
        if {[dict get $task kind] eq "leakage"} {
            set tables [leakage $tables $task $records $where $vdd]
        }
    }
    if {![dict size $currents]} {
        error "characterise $where: no leakage task, whose currents the energies need"
    }
    foreach task $tasks {
        switch -- [dict get $task kind] {
            arc { set tables [arc $tables $task $records $where $vdd] }
            input { set tables [input $tables $task $records $where $vdd] }
            sleep { set tables [sleep $tables $task $records $where $vdd] }
            wake { set tables [wake $tables $task $records $where $vdd] }
        }
    }
    return $tables
}

proc results::arc {tables task records where vdd} {
    set pin [dict get $task pin]
    set edge [dict get $task edge]
    set back [deck::opposite $edge]
    set states [dict get $task states]
    lassign [choices $records arc $pin [llength $states] {delay_1 delay_2} [dict get $task probe] $where] first second
    set arc [dict create pin $pin edge $edge state_$edge [lindex $states $first] \
        state_$back [lindex $states $second]]
    foreach point [dict get $task points] {
        foreach {number state direction} [list 1 $first $edge 2 $second $back] {
            set label [list arc $pin $state {*}$point]
            set fields [record $records $label $where]
            dict with fields {}
            settled $output_0 [expr {$edge eq "rise" ? 0 : $vdd}] $vdd $where $label "the output before the first edge"
            settled $output_1 [expr {$edge eq "rise" ? $vdd : 0}] $vdd $where $label "the output after the first edge"
            settled $output_2 [expr {$edge eq "rise" ? 0 : $vdd}] $vdd $where $label "the output after the second edge"
            lassign [table_names $direction] delay_name slew_name power_name
            set side [lindex $states $state]
            set low [current [dict merge $side [dict create $pin 0]] 0 $where]
            set high [current [dict merge $side [dict create $pin 1]] 0 $where]
            if {$number == 1} {
                set value [energy $vdd $charge_1 $low $high 0 [expr {$t0 + $ramp / 2}] $t2 \
                    [expr {$direction eq "rise" ? $load : 0}]]
                dict set arc $delay_name $point [expr {$delay_1 * 1e9}]
                dict set arc $slew_name $point [expr {$slew_1 * 1e9}]
            } else {
                set value [energy $vdd $charge_2 $high $low $t2 [expr {$t2 + $ramp / 2}] $tend \
                    [expr {$direction eq "rise" ? $load : 0}]]
                dict set arc $delay_name $point [expr {$delay_2 * 1e9}]
                dict set arc $slew_name $point [expr {$slew_2 * 1e9}]
            }
            dict set arc $power_name $point [expr {$value * 1e12}]
            if {$point eq [dict get $task probe]} {
                if {$number == 1} {
                    dict set tables pins $pin rise_capacitance [expr {$input_1 / $vdd * 1e12}]
                } else {
                    dict set tables pins $pin fall_capacitance [expr {-$input_2 / $vdd * 1e12}]
                }
            }
        }
    }
    dict lappend tables arcs $arc
    return $tables
}

proc results::input {tables task records where vdd} {
    set pin [dict get $task pin]
    set states [dict get $task states]
    lassign [choices $records input $pin [llength $states] {charge_1 charge_2} [dict get $task probe] $where] first second
    foreach point [dict get $task points] {
        foreach {number state} [list 1 $first 2 $second] {
            set label [list input $pin $state {*}$point]
            set fields [record $records $label $where]
            dict with fields {}
            settled $output_1 $output_0 $vdd $where $label "the output, which should stay,"
            settled $output_2 $output_0 $vdd $where $label "the output, which should stay,"
            set side [lindex $states $state]
            set low [current [dict merge $side [dict create $pin 0]] 0 $where]
            set high [current [dict merge $side [dict create $pin 1]] 0 $where]
            if {$number == 1} {
                dict set tables pins $pin rise_power [lindex $point 0] [expr {1e12 * \
                    [energy $vdd $charge_1 $low $high 0 [expr {$t0 + $ramp / 2}] $t2 0]}]
            } else {
                dict set tables pins $pin fall_power [lindex $point 0] [expr {1e12 * \
                    [energy $vdd $charge_2 $high $low $t2 [expr {$t2 + $ramp / 2}] $tend 0]}]
            }
        }
    }
    return $tables
}

proc results::sleep {tables task records where vdd} {
    foreach point [dict get $task points] {
        set label [list sleep SLEEP 0 {*}$point]
        set fields [record $records $label $where]
        dict with fields {}
        settled $output_2 $output_0 $vdd $where $label "the output after waking"
        set awake [current [dict get $task state] 0 $where]
        set asleep [current [dict get $task state] 1 $where]
        dict set tables pins SLEEP rise_power [lindex $point 0] [expr {1e12 * \
            [energy $vdd $charge_1 $awake $asleep 0 [expr {$t0 + $ramp / 2}] $t2 0]}]
        dict set tables pins SLEEP fall_power [lindex $point 0] [expr {1e12 * \
            [energy $vdd $charge_2 $asleep $awake $t2 [expr {$t2 + $ramp / 2}] $tend 0]}]
        if {$point eq [dict get $task probe]} {
            dict set tables pins SLEEP rise_capacitance [expr {$input_1 / $vdd * 1e12}]
            dict set tables pins SLEEP fall_capacitance [expr {-$input_2 / $vdd * 1e12}]
        }
    }
    return $tables
}

proc results::wake {tables task records where vdd} {
    set states [dict get $task states]
    lassign [choices $records wake SLEEP [llength $states] {delay_1} [dict get $task probe] $where] chosen
    set wake [dict create state [lindex $states $chosen]]
    foreach point [dict get $task points] {
        set label [list wake SLEEP $chosen {*}$point]
        set fields [record $records $label $where]
        dict with fields {}
        settled $output_1 $vdd $vdd $where $label "the output after waking"
        dict set wake cell_rise $point [expr {$delay_1 * 1e9}]
        dict set wake rise_transition $point [expr {$slew_1 * 1e9}]
        set state [lindex $states $chosen]
        dict set wake rise_power $point [expr {1e12 * [energy $vdd $charge_1 \
            [current $state 1 $where] [current $state 0 $where] 0 [expr {$t0 + $ramp / 2}] $t2 $load]}]
    }
    dict set tables wake $wake
    return $tables
}

proc results::leakage {tables task records where vdd} {
    variable currents
    set index 0
    foreach state [dict get $task states] {
        set fields [record $records [list leakage state $index] $where]
        set entry [dict create state $state power [expr {[dict get $fields current] * $vdd * 1e9}] \
            vpwr [dict get $fields vpwr] vpb [dict get $fields vpb] output [dict get $fields output]]
        if {[dict exists $fields vvdd]} {
            dict set entry vvdd [dict get $fields vvdd]
        }
        dict lappend tables leakage $entry
        dict set currents [key $state] [dict get $fields current]
        incr index
    }
    return $tables
}
