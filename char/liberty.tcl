# The Liberty file of one corner from the characterisation results:
#   tclsh char/liberty.tcl OUTPUT RESULT...
# Each RESULT is a file that char/characterise.tcl wrote; all must be of one
# corner. Areas come from each cell's LEF in build/lef.

set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval liberty_writer {
    variable digits 6
}

proc liberty_writer::read_result {path} {
    set result [results::read $path {cell corner}]
    if {[dict exists $result kind] && [dict get $result kind] eq "tie"} {
        return [results::read $path {cell corner kind function_name output leakage load}]
    }
    return [results::read $path {cell corner function inputs slews loads arcs pins leakage configuration}]
}

proc liberty_writer::number {value} {
    variable digits
    if {![string is double -strict $value]} {
        error "liberty: '$value' is no number"
    }
    return [format %.${digits}g $value]
}

proc liberty_writer::axis {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# A 7 by 7 table from a dict of "slew load" points; every point must be there.
proc liberty_writer::grid {name table where} {
    set rows {}
    for {set slew 0} {$slew < 7} {incr slew} {
        set row {}
        for {set load 0} {$load < 7} {incr load} {
            if {![dict exists $table [list $slew $load]]} {
                error "liberty: $where: the $name table has no point at slew $slew, load $load"
            }
            lappend row [number [dict get $table [list $slew $load]]]
        }
        lappend rows "\"[join $row {, }]\""
    }
    if {[dict size $table] != 49} {
        error "liberty: $where: the $name table has [dict size $table] points, not 49"
    }
    return $rows
}

proc liberty_writer::slew_list {name table where} {
    set row {}
    for {set slew 0} {$slew < 7} {incr slew} {
        if {![dict exists $table $slew]} {
            error "liberty: $where: the $name table has no point at slew $slew"
        }
        lappend row [number [dict get $table $slew]]
    }
    return "\"[join $row {, }]\""
}

proc liberty_writer::table_group {indent type template table result where} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$type (\"$template\") \{" \
        "$pad    index_1 ([axis [dict get $result slews]]);" \
        "$pad    index_2 ([axis [dict get $result loads]]);"]
    set rows [grid $type $table $where]
    lappend lines "$pad    values ([join $rows ", \\\n$pad        "]);" "$pad\}"
    return $lines
}

proc liberty_writer::pin_power {indent type table result where} {
    set pad [string repeat " " $indent]
    return [list "$pad$type (\"pin_energy\") \{" \
        "$pad    index_1 ([axis [dict get $result slews]]);" \
        "$pad    values ([slew_list $type $table $where]);" "$pad\}"]
}

# The when condition of a state dict, e.g. !A&B&!SLEEP.
proc liberty_writer::condition {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc liberty_writer::area {root cell} {
    set path [file join $root build lef $cell.lef]
    if {![file readable $path]} {
        error "liberty: no LEF $path, whose SIZE gives the area"
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "liberty: $path has no SIZE"
    }
    return [expr {$width * $height}]
}

# A tie cell: supplies and one constant output, whose largest load is the
# one its power-up was run with.
proc liberty_writer::tie {root result} {
    set cell [dict get $result cell]
    set leakage [dict get $result leakage]
    if {$leakage < 0} {
        error "liberty: cell $cell: leakage of [number $leakage] nW"
    }
    return [list "    cell (\"$cell\") \{" \
        "        area : [number [area $root $cell]];" \
        "        cell_footprint : \"[dict get $result function_name]\";" \
        "        cell_leakage_power : [number $leakage];" \
        "        pg_pin (\"VGND\") \{" "            pg_type : primary_ground;" "            voltage_name : \"VGND\";" "        \}" \
        "        pg_pin (\"VPWR\") \{" "            pg_type : primary_power;" "            voltage_name : \"VPWR\";" "        \}" \
        "        pin (\"[dict get $result output]\") \{" \
        "            direction : output;" \
        "            function : \"0\";" \
        "            power_down_function : \"!VPWR + VGND\";" \
        "            related_power_pin : \"VPWR\";" \
        "            related_ground_pin : \"VGND\";" \
        "            max_capacitance : [number [dict get $result load]];" \
        "        \}" "    \}"]
}

proc liberty_writer::cell {root result} {
    set cell [dict get $result cell]
    if {[dict exists $result kind] && [dict get $result kind] eq "tie"} {
        return [tie $root $result]
    }
    set where "cell $cell"
    set function [dict get $result function]
    set inputs [dict get $result inputs]
    set switched [expr {[dict get $result configuration] ne "s0"}]
    set lines [list "    cell (\"$cell\") \{" \
        "        area : [number [area $root $cell]];" \
        "        cell_footprint : \"[dict get $result function_name]\";" \
        "        switch_cell_type : fine_grain;"]

    # Leakage of every state, and its mean awake as the cell's
    set awake {}
    foreach entry [dict get $result leakage] {
        set state [dict get $entry state]
        if {![dict get $state SLEEP]} {
            lappend awake [dict get $entry power]
        }
    }
    if {[llength $awake] != (1 << [llength $inputs])} {
        error "liberty: $where: [llength $awake] awake leakage states, not [expr {1 << [llength $inputs]}]"
    }
    lappend lines "        cell_leakage_power : [number [expr {[tcl::mathop::+ {*}$awake] / [llength $awake]}]];"
    foreach entry [dict get $result leakage] {
        lappend lines "        leakage_power () \{" \
            "            when : \"[condition [dict get $entry state]]\";" \
            "            value : [number [dict get $entry power]];" \
            "        \}"
    }

    # Supplies; VVDD is the header's output, off while SLEEP is high
    lappend lines \
        "        pg_pin (\"VGND\") \{" "            pg_type : primary_ground;" "            voltage_name : \"VGND\";" "            related_bias_pin : \"VNB\";" "        \}" \
        "        pg_pin (\"VNB\") \{" "            pg_type : pwell;" "            physical_connection : device_layer;" "            voltage_name : \"VNB\";" "        \}" \
        "        pg_pin (\"VPB\") \{" "            pg_type : nwell;" "            physical_connection : device_layer;" "            voltage_name : \"VPB\";" "        \}" \
        "        pg_pin (\"VPWR\") \{" "            pg_type : primary_power;" "            voltage_name : \"VPWR\";" "            related_bias_pin : \"VPB\";" "        \}" \
        "        pg_pin (\"VVDD\") \{" "            pg_type : internal_power;" "            voltage_name : \"VVDD\";" "            direction : internal;" \
        "            switch_function : \"SLEEP\";" "            pg_function : \"VPWR\";" "        \}"

    # Inputs
    set pins [dict get $result pins]
    set slews [dict get $result slews]
    foreach pin [concat $inputs SLEEP] {
        if {![dict exists $pins $pin]} {
            error "liberty: $where: no figures of pin $pin"
        }
        set figures [dict get $pins $pin]
        foreach key {rise_capacitance fall_capacitance rise_power fall_power} {
            if {![dict exists $figures $key]} {
                error "liberty: $where: pin $pin has no $key"
            }
        }
        set rise [dict get $figures rise_capacitance]
        set fall [dict get $figures fall_capacitance]
        if {$rise <= 0 || $fall <= 0} {
            error "liberty: $where: pin $pin has a capacitance of [number $rise] rising and [number $fall] falling"
        }
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : input;" \
            "            capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "            rise_capacitance : [number $rise];" \
            "            fall_capacitance : [number $fall];" \
            "            max_transition : [number [lindex $slews end]];"
        if {$pin eq "SLEEP"} {
            lappend lines "            switch_pin : true;" \
                "            related_power_pin : \"VPWR\";"
        } else {
            lappend lines "            related_power_pin : \"VVDD\";"
        }
        lappend lines "            related_ground_pin : \"VGND\";" "            internal_power () \{"
        if {$pin ne "SLEEP"} {
            lappend lines "                when : \"!SLEEP\";"
        }
        lappend lines {*}[pin_power 16 rise_power [dict get $figures rise_power] $result "$where pin $pin"] \
            {*}[pin_power 16 fall_power [dict get $figures fall_power] $result "$where pin $pin"] \
            "            \}" "        \}"
    }

    # Output
    lappend lines "        pin (\"Y\") \{" \
        "            direction : output;" \
        "            function : \"$function\";" \
        "            power_down_function : \"!VPWR + VGND + SLEEP\";" \
        "            related_power_pin : \"VVDD\";" \
        "            related_ground_pin : \"VGND\";" \
        "            max_capacitance : [number [lindex [dict get $result loads] end]];"
    foreach arc [dict get $result arcs] {
        set pin [dict get $arc pin]
        set sense [expr {[dict get $arc edge] eq "rise" ? "positive_unate" : "negative_unate"}]
        lappend lines "            timing () \{" \
            "                related_pin : \"$pin\";" \
            "                timing_sense : $sense;" \
            "                timing_type : combinational;" \
            "                when : \"!SLEEP\";" \
            "                sdf_cond : \"SLEEP == 1'b0\";"
        foreach type {cell_rise rise_transition cell_fall fall_transition} {
            if {![dict exists $arc $type]} {
                error "liberty: $where: the arc from $pin has no $type table"
            }
            lappend lines {*}[table_group 16 $type delay [dict get $arc $type] $result "$where arc $pin"]
        }
        lappend lines "            \}"
    }
    if {$switched} {
        if {![dict exists $result wake cell_rise]} {
            error "liberty: $where: no wake-up tables"
        }
        set wake [dict get $result wake]
        lappend lines "            timing () \{" \
            "                related_pin : \"SLEEP\";" \
            "                timing_sense : negative_unate;" \
            "                timing_type : combinational;"
        foreach type {cell_rise rise_transition} {
            lappend lines {*}[table_group 16 $type delay [dict get $wake $type] $result "$where wake-up"]
        }
        lappend lines "            \}"
    }
    foreach arc [dict get $result arcs] {
        set pin [dict get $arc pin]
        lappend lines "            internal_power () \{" \
            "                related_pin : \"$pin\";" \
            "                when : \"!SLEEP\";"
        foreach type {rise_power fall_power} {
            lappend lines {*}[table_group 16 $type energy [dict get $arc $type] $result "$where arc $pin"]
        }
        lappend lines "            \}"
    }
    if {$switched} {
        lappend lines "            internal_power () \{" \
            "                related_pin : \"SLEEP\";" \
            {*}[table_group 16 rise_power energy [dict get $wake rise_power] $result "$where wake-up"] \
            "            \}"
    }
    lappend lines "        \}" "    \}"
    return $lines
}

proc liberty_writer::library {root results} {
    set first [lindex $results 0]
    set corner [dict get $first corner]
    foreach result $results {
        if {[dict get $result corner] ne $corner} {
            error "liberty: [dict get $result cell] is of corner [dict get [dict get $result corner] name], not [dict get $corner name]"
        }
    }
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set name [char::corner_name $corner]
    set slews [concat {*}[lmap result $results {
        expr {[dict exists $result slews] ? [dict get $result slews] : {}}
    }]]
    if {![llength $slews]} {
        error "liberty: no gate among the results, whose slews give default_max_transition"
    }
    set largest [tcl::mathfunc::max {*}$slews]
    # Without default_fanout_load OpenSTA counts each of our inputs as no
    # fanout, so a set_max_fanout limit never sees them.
    set lines [list \
        "/* Generated by char/liberty.tcl from the characterisation in build/char/[dict get $corner name]; do not edit. */" \
        "library (\"vuvia__$name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1, \"pf\");" \
        "    nom_process : 1;" \
        "    nom_voltage : [number $vdd];" \
        "    nom_temperature : [number $temp];" \
        "    operating_conditions (\"$name\") \{" \
        "        process : 1;" \
        "        voltage : [number $vdd];" \
        "        temperature : [number $temp];" \
        "    \}" \
        "    default_operating_conditions : \"$name\";" \
        "    default_max_transition : [number $largest];" \
        "    default_fanout_load : 1;" \
        "    input_threshold_pct_rise : 50;" \
        "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" \
        "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" \
        "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" \
        "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1;" \
        "    voltage_map (\"VPWR\", [number $vdd]);" \
        "    voltage_map (\"VPB\", [number $vdd]);" \
        "    voltage_map (\"VVDD\", [number $vdd]);" \
        "    voltage_map (\"VGND\", 0);" \
        "    voltage_map (\"VNB\", 0);" \
        "    lu_table_template (\"delay\") \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    power_lut_template (\"energy\") \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    power_lut_template (\"pin_energy\") \{" \
        "        variable_1 : input_transition_time;" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}"]
    foreach result [lsort -command {apply {{a b} {string compare [dict get $a cell] [dict get $b cell]}}} $results] {
        lappend lines {*}[cell $root $result]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

source [file join $root char characterise.tcl]

if {[info exists argv0] && [file tail $argv0] eq "liberty.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/liberty.tcl OUTPUT RESULT..."
        exit 2
    }
    if {[catch {
        set results [lmap path [lrange $argv 1 end] {liberty_writer::read_result $path}]
        set text [liberty_writer::library $root $results]
        file mkdir [file dirname [lindex $argv 0]]
        set file [open [lindex $argv 0] w]
        puts -nonewline $file $text
        close $file
    } message]} {
        puts stderr $message
        exit 1
    }
}
