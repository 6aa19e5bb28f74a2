# The sleep deck of the datasheets, written from the cell descriptions:
#   tclsh benches/sleep.tcl benches/sleep.sp cells/pg_nand2_1.tcl cells/pg_nor2_1.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]

namespace eval sleep {
    variable generator benches/sleep.tcl
    variable configurations {s1 s2}
    # Grid indices of the twin's middle slew and middle load
    variable slew 3
    variable load 3
    # SLEEP starts its edge here, after the operating point before it.
    variable start 0.1e-9
    # The step of SLEEP's edges and the first step of the sleep window. On
    # the rising edge, 0.25 ps moves the highest Y by under 0.03 mV.
    variable step 1e-12
    # Y peaks at the end of SLEEP's rising ramp, 0.3 ns from the start at
    # tt and 0.5 ns at ss.
    variable edge_window 2e-9
    # The sleep window and its largest step. Y of pg_nand2_1_s1 with A and B
    # low, the slowest state to turn, stays within 0.1 mV of its peak for
    # 10 us at tt, falls 1 mV below it by about 1 ms and 5.3 mV by half this
    # window.
    variable window 10e-3
    variable window_step 100e-6
    # Y counts as turned from its peak, or as rising after SLEEP's edge, only
    # by more than this. Its plateau after the edge scattered by under 20 uV
    # in a probe of five states at tt and ss.
    variable turn 1e-3
    # The wake window, at least twice the slowest settling of Y
    variable wake_window 5e-9
    # Y shows the function within this share of VDD of its value.
    variable band 0.1
}

proc sleep::number {value} {
    return [format %.7g $value]
}

# Every input state, named 01 for A low and B high, with the level nets of
# the inputs in port order and the value of Y.
proc sleep::states {logic inputs} {
    set levels [bench::states $inputs]
    set states {}
    foreach state [logic::states $inputs] {
        set bits [join [dict values $state] ""]
        dict set states $bits [list [dict get $levels $bits] [logic::value $logic $state]]
    }
    return $states
}

# The corners of the limits file, each with the values of the twins'
# grids that the deck takes at that corner.
proc sleep::corners {functions} {
    variable slew
    variable load
    set twins [dict map {name entry} $functions {dict get $entry twin}]
    set points [dict create ramp_FUNCTION [list ramp $slew] load_FUNCTION [list load $load]]
    return [bench::grid_values [bench::corners $twins] $points %.7g]
}

# Nets of one instance in the cells' port order.
proc sleep::connections {inputs levels sleep y} {
    return [bench::connections $inputs $levels [dict create SLEEP $sleep VGND 0 VNB 0 VPB vpwr VPWR vpwr Y $y]]
}

proc sleep::instances {function inputs states} {
    variable configurations
    variable start
    set begin [number $start]
    set lines [list "" "* $function" \
        "vsleep_$function sleep_$function 0 pwl(0 {vdd * sleep_falls} $begin {vdd * sleep_falls} {$begin + ramp_$function} {vdd * (1 - sleep_falls)})"]
    foreach configuration $configurations {
        dict for {bits entry} $states {
            set tag ${function}_${configuration}_$bits
            lappend lines "x$tag [connections $inputs [lindex $entry 0] sleep_$function y_$tag] ${function}_$configuration" \
                "c$tag y_$tag 0 {load_$function}"
        }
    }
    return $lines
}

# Lines that end the run with MESSAGE where CONDITION holds.
proc sleep::refuse {condition message} {
    return [list "if $condition" "  echo \"sleep: $message\"" "  quit 1" "end"]
}

# Lines that keep in the vector NAME the greatest (or least) of the state
# vectors of TAGS whose prefix is KIND. A tie keeps the first.
proc sleep::pick {name kind tags {sense greatest}} {
    set compare [expr {$sense eq "greatest" ? "gt" : "lt"}]
    set lines [list "let $name = ${kind}_[lindex $tags 0]"]
    foreach tag [lrange $tags 1 end] {
        lappend lines "if ${kind}_$tag $compare $name" "  let $name = ${kind}_$tag" "end"
    }
    return $lines
}

# The line that prints the vector NAME as FIGURE.
proc sleep::echo {figure name} {
    return "echo \"$figure = \$&$name\""
}

# Y as SLEEP rises: its extremes beyond each rail from SLEEP at 50 %, with
# a check that the awake start shows the function. Adding 1e3 V to the
# points before SLEEP's 50 % takes them out of the least Y, and taking it
# away out of the greatest.
proc sleep::edge_figures {function cell states} {
    set lines {}
    dict for {bits entry} $states {
        set tag ${cell}_$bits
        set value [lindex $entry 1]
        lappend lines "let y = v(y_$tag)" \
            "let above_$tag = vecmax(y - 1e3 * before_$function) - supply" \
            "let below_$tag = -vecmin(y + 1e3 * before_$function)" \
            "let awake = y\[0\]" \
            {*}[refuse "abs(awake - $value * supply) gt band" "Y of $cell with inputs $bits starts awake at \$&awake V, not at its value $value"] \
            [echo ${cell}_state_${bits}_above_vpwr above_$tag] \
            [echo ${cell}_state_${bits}_below_vgnd below_$tag]
    }
    set tags [lmap bits [dict keys $states] {string cat ${cell}_$bits}]
    lappend lines {*}[pick above above $tags] [echo ${cell}_above_vpwr above] \
        {*}[pick below below $tags] [echo ${cell}_below_vgnd below]
    return $lines
}

# Y over the sleep window, from its level at the end of the edge window:
# a high Y, which floats with VVDD, must not rise and must have turned by
# the window's second half, and a low Y must not fall.
proc sleep::window_figures {function cell states} {
    variable edge_window
    variable window
    variable turn
    set edge_end [number $edge_window]
    set lines {}
    dict for {bits entry} $states {
        set tag ${cell}_$bits
        lappend lines "let y = v(y_$tag)" \
            "meas tran edge_$tag find v(y_$tag) at=$edge_end > /dev/null"
        if {[lindex $entry 1]} {
            lappend lines "let later = vecmax(y - 1e3 * (time le $edge_end))" \
                {*}[refuse "later gt edge_$tag + [number $turn]" "Y of $cell with inputs $bits rises after SLEEP's edge"] \
                "let decline = edge_$tag - vecmax(y - 1e3 * (time lt [number [expr {$window / 2}]]))" \
                {*}[refuse "decline lt [number $turn]" "Y of $cell with inputs $bits has not turned from its peak within the window"] \
                [echo ${cell}_state_${bits}_window_decline decline]
        } else {
            lappend lines "let later = vecmin(y + 1e3 * (time le $edge_end))" \
                {*}[refuse "later lt edge_$tag - [number $turn]" "Y of $cell with inputs $bits falls after SLEEP's edge"]
        }
    }
    return $lines
}

proc sleep::settled_figures {function cell states} {
    set lines {}
    foreach bits [dict keys $states] {
        set tag ${cell}_$bits
        lappend lines "let settled_$tag = v(y_$tag)" \
            [echo ${cell}_state_${bits}_settled settled_$tag]
    }
    set tags [lmap bits [dict keys $states] {string cat ${cell}_$bits}]
    lappend lines {*}[pick highest settled $tags] [echo ${cell}_settled_highest highest] \
        {*}[pick lowest settled $tags least] [echo ${cell}_settled_lowest lowest]
    return $lines
}

# Y after SLEEP falls from the settled sleep state: the time from SLEEP at
# 50 % to the last entry of Y into the band around its value. A state
# whose Y stays in the band from SLEEP's 50 % point on has no such time
# and is printed as in the band. The cell's figure is the slowest of the
# other states, and 0 where every state stays in the band.
proc sleep::wake_figures {function cell states} {
    variable wake_window
    set lines {}
    dict for {bits entry} $states {
        set tag ${cell}_$bits
        set value [lindex $entry 1]
        set name ${cell}_state_$bits
        if {$value} {
            set edge "supply - band"
            set beyond "y gt supply + band"
        } else {
            set edge "band"
            set beyond "y lt -band"
        }
        lappend lines "let y = v(y_$tag)" \
            "let last = vecmax((abs(y - $value * supply) gt band) * after_$function * time)" \
            {*}[refuse "vecmax(($beyond) * after_$function) gt 0" "Y of $cell with inputs $bits passes its rail by more than the band after SLEEP falls"] \
            {*}[refuse "last gt [number [expr {$wake_window / 2}]]" "Y of $cell with inputs $bits is outside the band in the second half of the wake window"] \
            "if last gt 0" \
            "  let edge = $edge" \
            "  meas tran enter_$tag when v(y_$tag)=\$&edge cross=LAST from=\$&fall_$function > /dev/null" \
            "  let wake_$tag = enter_$tag - fall_$function" \
            "  echo \"${name}_wake_in_band = 0\"" \
            "  [echo ${name}_wake_from_sleep wake_$tag]" \
            "else" \
            "  let wake_$tag = -1" \
            "  echo \"${name}_wake_in_band = 1\"" \
            "end"
    }
    set tags [lmap bits [dict keys $states] {string cat ${cell}_$bits}]
    lappend lines {*}[pick slowest wake $tags] \
        "if slowest lt 0" "  let slowest = 0" "end" \
        [echo ${cell}_wake_from_sleep slowest]
    return $lines
}

# A transient to STOP whose steps are at most LARGEST.
proc sleep::transient {stop largest} {
    variable step
    return [list "tran [number $step] [number $stop] 0 [number $largest]"]
}

# Lines that find the time EDGE_FUNCTION of SLEEP's 50 % point on its
# EDGE (rise or fall), and mark as MARK_FUNCTION the time points whose
# RELATION to it holds.
proc sleep::crossing {edge mark relation} {
    return [list "meas tran ${edge}_FUNCTION when v(sleep_FUNCTION)=\$&half $edge=1 > /dev/null" \
        "let ${mark}_FUNCTION = time $relation ${edge}_FUNCTION"]
}

# The lines of the analysis KIND (edge, window, settled or wake) with the
# figures of FUNCTIONS (name, inputs and states of each) that it gives:
# its comment and commands, then for each function its lines, in which
# FUNCTION stands for its name, and the figures of each of its cells that
# KIND_figures writes.
proc sleep::analysis {kind functions} {
    variable configurations
    variable step
    variable edge_window
    variable window
    variable window_step
    variable wake_window
    set analyses [dict create \
        edge [list "SLEEP's edge from the awake operating point" [transient $edge_window $step] [crossing rise before lt]] \
        window [list "The sleep window" [transient $window $window_step] {}] \
        settled [list "The settled sleep state" {{alterparam sleep_falls = 1} reset op} {}] \
        wake [list "Awake from the settled sleep state" [transient $wake_window $step] [crossing fall after ge]]]
    lassign [dict get $analyses $kind] comment commands each
    set lines [list "" "* $comment" {*}$commands]
    dict for {name entry} $functions {
        lappend lines {*}[lmap line $each {string map [list FUNCTION $name] $line}]
        foreach configuration $configurations {
            lappend lines {*}[${kind}_figures $name ${name}_$configuration [dict get $entry states]]
        }
    }
    return $lines
}

# The start of .control: the corner's values, and the supply, half of it
# and the band as vectors.
proc sleep::preamble {corners} {
    variable band
    return [list ".control" {*}[bench::corner_branches $corners vpwr sleep] \
        "let half = 0.5 * supply" "let band = [number $band] * supply"]
}

proc sleep::deck {descriptions} {
    variable generator
    set functions [dict map {name entry} [bench::functions $descriptions] {
        dict set entry states [states [dict get $entry function] [dict get $entry inputs]]
    }]
    set corners [corners $functions]

    # Corner values
    set first [lindex $corners 0]
    set lines [list [bench::title "sleep of the pg cells in S1 and S2" $generator $descriptions] "" \
        "* The rail-to-rail time of SLEEP's ramp, the middle slew over 0.6, and the" \
        "* middle load of each twin's grid at corner [dict get $first name]. .control sets those" \
        "* of the corner whose supply it finds."]
    lappend lines {*}[bench::parameters $corners] "" "* SLEEP rises from the operating point while sleep_falls is 0, and falls" \
        "* from it while sleep_falls is 1." ".param sleep_falls = 0"

    # Instances
    lappend lines "" "vpwr vpwr 0 {vdd}" "vhigh high 0 {vdd}" "vlow low 0 0" "" \
        "* Each input state of each cell on the twin's middle load, with VPWR and" \
        "* VPB on the one supply as the tap cells join them in a block."
    dict for {name entry} $functions {
        lappend lines {*}[instances $name [dict get $entry inputs] [dict get $entry states]]
    }

    # Figures
    lappend lines "" {*}[preamble $corners]
    foreach kind {edge window settled wake} {
        lappend lines {*}[analysis $kind $functions]
    }
    lappend lines ".endc"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file tail $argv0] eq "sleep.tcl"} {
    bench::main sleep $argv
}
