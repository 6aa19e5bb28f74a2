# The characterisation deck of one cell at one corner. Every transient of
# the grid runs inside one .control section, so the models load once.
#
# Each measured analysis prints one record line,
#   record KIND PIN STATE SLEW LOAD key=value ...
# with STATE the index of its side state and SLEW and LOAD the grid indices,
# and the harness refuses a record with a missing or unreadable value. The
# same words follow "begin" before each analysis, so that an error printed
# by ngspice can be traced to its point.

namespace eval deck {
    # Largest step: this share of the input ramp plus 20 kOhm times the load.
    # Halving it moves the middle delay by under 0.5 ps (test char_step_halved).
    variable step_share 0.01
    variable step_resistance 20e3
    # Each edge gets this long to settle: 0.6 ns, 2 ramps and 150 kOhm times
    # the load. The harness refuses a record whose output has not settled.
    # At 0.3 ns the output of pg_oai21_1_s1 at ss, rising through the header
    # and two pull-ups in series, stood 8 % short of VPWR at the least load.
    variable settle_base 0.6e-9
    variable settle_resistance 150e3
    variable start 0.1e-9
    variable wake_base 1e-9
}

proc deck::level {value vdd} {
    return [expr {$value ? $vdd : 0}]
}

# Sources of an instance are named PREFIX_pin; hold them at ASSIGNMENT.
proc deck::hold {prefix assignment vdd} {
    set lines {}
    dict for {pin value} $assignment {
        set level [level $value $vdd]
        lappend lines "alter @${prefix}_[string tolower $pin]\[pwl\] = \[ 0 $level 1 $level \]"
    }
    return $lines
}

# Ramp, load, step, edge and window times of grid point (is, il), as
# vectors of the const plot.
proc deck::point_times {slew load scale} {
    variable step_share
    variable step_resistance
    variable settle_resistance
    variable settle_base
    variable start
    return [list \
        "let is = $slew" \
        "let il = $load" \
        "let ramp = slews\[is\] / 0.6" \
        "let load = loads\[il\]" \
        "let step = $scale * $step_share * (ramp + $step_resistance * load)" \
        "let settle = $settle_base + 2 * ramp + $settle_resistance * load" \
        "let t0 = $start" \
        "let t1 = t0 + ramp" \
        "let t2 = t0 + settle" \
        "let t3 = t2 + ramp" \
        "let tend = t2 + settle" \
        "let stop = 1.001 * tend"]
}

# The 20 to 80 % slew of NODE on its NUMBERth edge in direction EDGE.
proc deck::slew_measure {name node edge number vdd} {
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    if {$edge eq "rise"} {
        return "meas tran $name trig v($node) val=$low rise=$number targ v($node) val=$high rise=$number"
    }
    return "meas tran $name trig v($node) val=$high fall=$number targ v($node) val=$low fall=$number"
}

proc deck::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

proc deck::record {words fields} {
    set text "record $words"
    foreach field $fields {
        append text " $field=\$&$field"
    }
    return "echo \"$text\""
}

# One transient of the logic instance at grid point (SLEW, LOAD): PIN rises
# at t0 and falls at t2. The output moves in direction EDGE on the rise, or
# stays where EDGE is "none".
#
# With SEPARATE set, the fall gets a transient of its own that starts from
# the operating point with PIN high, as the rise starts from the one with
# PIN low. An inner node that PIN leaves floating, such as n1 of pg_aoi21_1
# under B1 with A1 and A2 high, then starts each edge where it rests, not
# where the rise left it a few ns before. The input pins' energy where the
# output stays is taken so; SLEEP's is not, since its fall from rest would
# be a wake-up.
proc deck::toggle {words pin edge slew load vdd scale {separate 0}} {
    set source "vin_[string tolower $pin]"
    set node [string tolower $pin]
    set half [expr {0.5 * $vdd}]
    set lines [list "echo \"begin $words $slew $load\"" {*}[point_times $slew $load $scale]]
    set measures [list \
        "let supply = -(i(vvpwr) + i(vvpb))" \
        "let drive = -i($source)" \
        "meas tran charge_1 integ supply from=0 to=\$&t2" \
        "meas tran charge_2 integ supply from=\$&t2 to=\$&tend" \
        "meas tran input_1 integ drive from=0 to=\$&t2" \
        "meas tran input_2 integ drive from=\$&t2 to=\$&tend" \
        "meas tran output_0 find v(y) at=0" \
        "meas tran output_1 find v(y) at=\$&t2" \
        "meas tran output_2 find v(y) at=\$&tend"]
    lappend lines \
        "alter @$source\[pwl\] = \[ 0 0 \$&t0 0 \$&t1 $vdd \$&t2 $vdd \$&t3 0 \]" \
        "alter cload capacitance = \$&load" \
        "tran \$&step \$&stop 0 \$&step" \
        {*}$measures
    if {$separate} {
        set kept {charge_1 input_1 output_0 output_1}
        foreach field $kept {
            lappend lines "set kept_$field = \"\$&$field\""
        }
        lappend lines "destroy all" \
            "alter @$source\[pwl\] = \[ 0 $vdd \$&t2 $vdd \$&t3 0 \]" \
            "tran \$&step \$&stop 0 \$&step" \
            {*}$measures
        foreach field $kept {
            lappend lines "let $field = \$kept_$field"
        }
    }
    set fields {is il ramp load t0 t2 tend charge_1 charge_2 input_1 input_2 output_0 output_1 output_2}
    if {$edge ne "none"} {
        set back [opposite $edge]
        lappend lines \
            "meas tran delay_1 trig v($node) val=$half rise=1 targ v(y) val=$half $edge=1" \
            "meas tran delay_2 trig v($node) val=$half fall=1 targ v(y) val=$half $back=1" \
            [slew_measure slew_1 y $edge 1 $vdd] \
            [slew_measure slew_2 y $back 1 $vdd]
        lappend fields delay_1 delay_2 slew_1 slew_2
    }
    lappend lines [record "$words $slew $load" $fields] "destroy all"
    return $lines
}

# One wake-up at grid point (SLEW, LOAD): SLEEP falls at t0 and Y rises,
# in the wake circuit, whose .ic starts VVDD and Y discharged.
proc deck::wake {words slew load vdd scale} {
    variable wake_base
    set half [expr {0.5 * $vdd}]
    set lines [list "echo \"begin $words $slew $load\"" {*}[point_times $slew $load $scale]]
    # The headers charge VVDD as well as the load, so the window is longer.
    lappend lines \
        "let t2 = t0 + settle + $wake_base" \
        "let stop = 1.001 * t2" \
        "alter @vin_sleep\[pwl\] = \[ 0 $vdd \$&t0 $vdd \$&t1 0 \]" \
        "alter cload capacitance = \$&load" \
        "tran \$&step \$&stop 0 \$&step" \
        "let supply = -(i(vvpwr) + i(vvpb))" \
        "meas tran charge_1 integ supply from=0 to=\$&t2" \
        "meas tran output_1 find v(y) at=\$&t2" \
        "meas tran delay_1 trig v(sleep) val=$half fall=1 targ v(y) val=$half rise=1" \
        [slew_measure slew_1 y rise 1 $vdd] \
        [record "$words $slew $load" {is il ramp load t0 t2 charge_1 output_1 delay_1 slew_1}] \
        "destroy all"
    return $lines
}

# Probes each state at one point, then sweeps POINTS for the states that
# the probes choose. STATES is a list of side-input dicts; HOLD_PREFIX names
# the instance whose sources they set; MEASURE gives the lines of one
# transient for {words slew load}; CHOICES lists, for each table that picks
# a state, the shell variable, the probe field and the pick (max).
proc deck::choose_and_sweep {kind pin states hold_prefix vdd probe_point points measure choices} {
    set lines {}
    set count [llength $states]
    if {$count == 1} {
        lappend lines {*}[hold $hold_prefix [lindex $states 0] $vdd]
        foreach point $points {
            lappend lines {*}[{*}$measure "$kind $pin 0" {*}$point]
        }
        return $lines
    }
    foreach choice $choices {
        lassign $choice variable field
        lappend lines "set $variable = -1" "set ${variable}_value = -1"
    }
    set index 0
    foreach state $states {
        lappend lines {*}[hold $hold_prefix $state $vdd]
        set probe [{*}$measure "probe_$kind $pin $index" {*}$probe_point]
        # Compare before the probe's plot is destroyed, its last line.
        set compare {}
        foreach choice $choices {
            lassign $choice variable field
            lappend compare \
                "if \$&$field > \$${variable}_value" \
                "  set $variable = $index" \
                "  set ${variable}_value = \$&$field" \
                "end"
        }
        lappend lines {*}[lrange $probe 0 end-1] {*}$compare [lindex $probe end]
        incr index
    }
    set index 0
    foreach state $states {
        set condition [lmap choice $choices {format "\$[lindex $choice 0] = $index"}]
        set sweep [hold $hold_prefix $state $vdd]
        foreach point $points {
            lappend sweep {*}[{*}$measure "$kind $pin $index" {*}$point]
        }
        # Sweep the state once, if any table chose it.
        lappend lines "set chosen = 0"
        foreach test $condition {
            lappend lines "if $test" "  set chosen = 1" "end"
        }
        lappend lines "if \$chosen = 1" {*}$sweep "end"
        incr index
    }
    return $lines
}

# The circuit: the cell with a source on every input and on each supply
# apart, and a load on Y. EXTRA lines come before .end.
proc deck::circuit {setup title extra} {
    set vdd [dict get $setup vdd]
    set cell [dict get $setup cell]
    set lines [list $title \
        ".include [dict get $setup models]" \
        ".include [dict get $setup netlist]" \
        ".temp [dict get $setup temp]" \
        ".option [dict get $setup options]"]
    set connections {}
    foreach port [dict get $setup ports] {
        switch -- $port {
            VGND - VNB { lappend connections 0 }
            VPWR { lappend connections vpwr }
            VPB { lappend connections vpb }
            Y { lappend connections y }
            default { lappend connections [string tolower $port] }
        }
    }
    lappend lines "xcell $connections $cell" "vvpwr vpwr 0 $vdd" "vvpb vpb 0 $vdd" "cload y 0 1f"
    foreach pin [concat [dict get $setup inputs] SLEEP] {
        lappend lines "vin_[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    return [concat $lines $extra]
}

# The deck and, where a header switches VVDD, the wake circuit, as a dict
# from file name to text. SETUP is a dict: cell, corner, vdd, temp,
# process, models, netlist, ports (the subcircuit's port order), inputs,
# options, slews, loads, scale, tasks (a list of task dicts as
# characterise.tcl builds them) and switched (1 where a header switches VVDD).
proc deck::write {setup} {
    set vdd [dict get $setup vdd]
    set cell [dict get $setup cell]
    set title "* $cell at [dict get $setup corner], $vdd V, [dict get $setup temp] C; written by char/characterise.tcl"
    set files [dict create]
    set lines [circuit $setup $title {}]
    lappend lines ".control" \
        "compose slews values [dict get $setup slews]" \
        "compose loads values [dict get $setup loads]"
    set scale [dict get $setup scale]
    foreach task [dict get $setup tasks] {
        if {[dict get $task kind] eq "wake"} {
            # The wake-up starts from VVDD and Y discharged, which an .ic gives
            # in a circuit of its own, loaded last.
            dict set files wake.cir [join [circuit $setup "$title; wake-up" \
                [list ".ic v(xcell.vvdd)=0 v(y)=0" ".end"]] \n]\n
            lappend lines "source wake.cir"
        }
        lappend lines {*}[task $task $setup $scale]
    }
    lappend lines "echo \"end of deck\"" "quit" ".endc" ".end"
    dict set files deck.sp [join $lines \n]\n
    return $files
}

proc deck::task {task setup scale} {
    set vdd [dict get $setup vdd]
    set kind [dict get $task kind]
    set inputs [dict get $setup inputs]
    set lines {}
    switch -- $kind {
        arc {
            set pin [dict get $task pin]
            set edge [dict get $task edge]
            lappend lines {*}[hold vin {SLEEP 0} $vdd]
            lappend lines {*}[choose_and_sweep arc $pin [dict get $task states] vin $vdd \
                [dict get $task probe] [dict get $task points] \
                [list deck::toggle_measure $pin $edge $vdd $scale 0] \
                {{choice_1 delay_1} {choice_2 delay_2}}]
        }
        input {
            set pin [dict get $task pin]
            lappend lines {*}[hold vin {SLEEP 0} $vdd]
            lappend lines {*}[choose_and_sweep input $pin [dict get $task states] vin $vdd \
                [dict get $task probe] [dict get $task points] \
                [list deck::toggle_measure $pin none $vdd $scale 1] \
                {{choice_1 charge_1} {choice_2 charge_2}}]
        }
        sleep {
            lappend lines {*}[hold vin [dict get $task state] $vdd]
            foreach point [dict get $task points] {
                lappend lines {*}[toggle "sleep SLEEP 0" SLEEP none {*}$point $vdd $scale]
            }
        }
        wake {
            lappend lines {*}[choose_and_sweep wake SLEEP [dict get $task states] vin $vdd \
                [dict get $task probe] [dict get $task points] \
                [list deck::wake_measure $vdd $scale] {{choice_1 delay_1}}]
        }
        leakage {
            # S0 has no VVDD node of its own: the bypass joins it to VPWR.
            set fields {current vpwr vpb output}
            set probes [list "let current = -(i(vvpwr) + i(vvpb))" "let vpwr = -i(vvpwr)" \
                "let vpb = -i(vvpb)" "let output = v(y)"]
            if {[dict get $setup switched]} {
                lappend fields vvdd
                lappend probes "let vvdd = v(xcell.vvdd)"
            }
            set index 0
            foreach state [dict get $task states] {
                lappend lines {*}[hold vin $state $vdd] \
                    "echo \"begin leakage state $index\"" \
                    "op" {*}$probes \
                    [record "leakage state $index" $fields] \
                    "destroy all"
                incr index
            }
        }
        default {
            error "deck: unknown task kind '$kind'"
        }
    }
    return $lines
}

proc deck::toggle_measure {pin edge vdd scale separate words slew load} {
    return [toggle $words $pin $edge $slew $load $vdd $scale $separate]
}

proc deck::wake_measure {vdd scale words slew load} {
    return [wake $words $slew $load $vdd $scale]
}
