# The wake-up deck of the datasheets, written from the cell descriptions,
# and the script that picks each cell's slowest input state from its log:
#   tclsh benches/wake.tcl benches/wake.sp cells/pg_nand2_1.tcl cells/pg_nor2_1.tcl
#   tclsh benches/wake.tcl --post

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]

namespace eval wake {
    variable generator benches/wake.tcl
    variable configurations {s1 s2}
    # Grid indices of the twin's loads and slew
    variable loads {middle 3 largest 6}
    variable slew 3
    # SLEEP starts to fall here, after the operating point that the .ic holds.
    variable start 0.1e-9
    # The transient's length and largest step. Y of pg_nand2_1_s1 at ss and its
    # largest load, the slowest wake-up, reaches 90 % at 14.5 ns. A step of 1 ps
    # in place of 5 ps moved no wake-up of pg_nand2_1 at ss by more than 0.07 ps,
    # nor a peak by more than 0.02 %.
    variable stop 20e-9
    variable step 5e-12
    # C(VVDD) + C(Y) from a ramp of both nodes over this window, its charge
    # counted until the ramp's end plus a settling time.
    variable ramp {0.1e-9 2.1e-9}
    variable charge_end 3e-9
    # Steps of the DC sweep of Y from 0 V to 90 % of VDD
    variable sweep_steps 400
}

# The input states in which Y is 1, named 01 for A low and B high, each with
# the level nets of the inputs in port order.
proc wake::states {function inputs} {
    set levels [bench::states $inputs]
    set states {}
    foreach state [logic::states_where $function $inputs 1] {
        set bits [join [dict values $state] ""]
        dict set states $bits [dict get $levels $bits]
    }
    return $states
}

# The corners of the limits file, each with the values of the twins'
# grids that the deck takes at that corner.
proc wake::corners {twins} {
    variable loads
    variable slew
    set points [dict create ramp_FUNCTION [list ramp $slew]]
    dict for {load index} $loads {
        dict set points load_FUNCTION_$load [list load $index]
    }
    return [bench::grid_values [bench::corners $twins] $points %.6g]
}

proc wake::number {value} {
    return [format %.6g $value]
}

# Nets of one instance in the cells' port order.
proc wake::connections {inputs levels sleep supply y} {
    return [bench::connections $inputs $levels [dict create SLEEP $sleep VGND 0 VNB 0 VPB rail VPWR $supply Y $y]]
}

# For each state of a cell: the wake-up at each load from VVDD and Y
# discharged, the stack whose current the DC sweep reads, and the cell
# whose VVDD and Y the charge ramp moves with SLEEP high.
proc wake::instances {function inputs states} {
    variable configurations
    variable loads
    variable start
    variable ramp
    lassign $ramp ramp_start ramp_end
    set lines [list "" "* $function" \
        "vsleep_$function sleep_$function 0 pwl(0 {vdd} [number $start] {vdd} {[number $start] + ramp_$function} 0)"]
    foreach configuration $configurations {
        set cell ${function}_$configuration
        dict for {bits levels} $states {
            set tag ${cell}_$bits
            set conditions {}
            foreach load [dict keys $loads] {
                lappend lines "x${tag}_$load [connections $inputs $levels sleep_$function vpwr_${tag}_$load y_${tag}_$load] $cell" \
                    "vpwr_${tag}_$load vpwr_${tag}_$load 0 {vdd}" \
                    "cload_${tag}_$load y_${tag}_$load 0 {load_${function}_$load}"
                lappend conditions "v(x${tag}_$load.vvdd)=0" "v(y_${tag}_$load)=0"
            }
            lappend lines ".ic $conditions" \
                "xstack_$tag [connections $inputs $levels low rail stack_$tag] $cell" \
                "vstack_$tag sweep stack_$tag 0" \
                "xcharge_$tag [connections $inputs $levels high rail charge_y_$tag] $cell"
            foreach node [list charge_y_$tag xcharge_$tag.vvdd] source [list vcharge_y_$tag vcharge_vvdd_$tag] {
                lappend lines "$source $node 0 pwl(0 0 [number $ramp_start] 0 [number $ramp_end] {0.9 * vdd})"
            }
        }
    }
    return $lines
}

# Each state's current, 0.9 VDD over the integral of dV / I along the sweep,
# kept in a variable because the transient's plot replaces the sweep's.
proc wake::currents {cell states} {
    set lines {}
    foreach bits [dict keys $states] {
        set tag ${cell}_$bits
        lappend lines "let current = -i(vstack_$tag)" \
            "let resistance = integ(1 / current)" \
            "let current = ninety / resistance\[length(resistance) - 1\]" \
            "set current_$tag = \$&current" \
            "echo \"${cell}_state_${bits}_current = \$&current\""
    }
    return $lines
}

proc wake::transient_figures {function cell states} {
    variable loads
    variable charge_end
    set first ${cell}_[lindex [dict keys $states] 0]
    set lines [list "echo \"${cell}_sleep_slew = \$&slew_$function\""]
    foreach load [dict keys $loads] {
        lappend lines "let load = @cload_${first}_$load\[capacitance\]" \
            "echo \"${cell}_load_$load = \$&load\""
    }
    foreach bits [dict keys $states] {
        set tag ${cell}_$bits
        set name ${cell}_state_$bits
        lappend lines "let charge_current = -i(vcharge_vvdd_$tag) - i(vcharge_y_$tag)" \
            "meas tran charge_$tag integ charge_current from=0 to=[number $charge_end] > /dev/null" \
            "let capacitance = charge_$tag / ninety" \
            "echo \"${name}_capacitance = \$&capacitance\"" \
            "let current = \$current_$tag"
        foreach load [dict keys $loads] {
            lappend lines "meas tran wake_${tag}_$load trig v(sleep_$function) val=\$&half fall=1 targ v(y_${tag}_$load) val=\$&ninety rise=1 > /dev/null" \
                "let peak = vecmax(-i(vpwr_${tag}_$load))" \
                "let estimate = (capacitance + @cload_${tag}_$load\[capacitance\]) * ninety / current" \
                "echo \"${name}_wake_$load = \$&wake_${tag}_$load\"" \
                "echo \"${name}_peak_$load = \$&peak\"" \
                "echo \"${name}_estimate_$load = \$&estimate\""
        }
    }
    return $lines
}

proc wake::deck {descriptions} {
    variable generator
    variable configurations
    variable step
    variable stop
    variable sweep_steps
    set functions [dict map {name entry} [bench::functions $descriptions] {
        dict set entry states [states [dict get $entry function] [dict get $entry inputs]]
    }]
    set twins [dict map {name entry} $functions {dict get $entry twin}]
    set corners [corners $twins]

    # Corner values
    set first [lindex $corners 0]
    set lines [list [bench::title "wake-up of the pg cells in S1 and S2 from VVDD and Y discharged" $generator $descriptions] "" \
        "* The rail-to-rail time of SLEEP's ramp, the middle slew over 0.6, and the" \
        "* middle and largest loads of each twin's grid at corner [dict get $first name]. .control sets" \
        "* those of the corner whose supply it finds." {*}[bench::parameters $corners]]

    # Instances
    lappend lines "" "vrail rail 0 {vdd}" "vhigh high 0 {vdd}" "vlow low 0 0" "vsweep sweep 0 0" "" \
        "* Each state in which Y is 1 wakes at each load from VVDD and Y at 0 V," \
        "* with VPWR on a source of its own for the peak current. Beside it, the" \
        "* hand estimate's two parts: the stack awake with Y on the sweep, and" \
        "* the cell asleep with VVDD and Y ramped together from 0 to 90 % of VDD," \
        "* so that no header conducts and the ramps' charge is C(VVDD) + C(Y)."
    dict for {name entry} $functions {
        lappend lines {*}[instances $name [dict get $entry inputs] [dict get $entry states]]
    }

    # Figures
    lappend lines "" ".control" {*}[bench::corner_branches $corners vrail wake] \
        "let half = 0.5 * supply" \
        "let ninety = 0.9 * supply" \
        "" "* Currents of the stacks over the swing of Y" \
        "let sweep_step = ninety / $sweep_steps" \
        "dc vsweep 0 \$&ninety \$&sweep_step"
    dict for {name entry} $functions {
        foreach configuration $configurations {
            lappend lines {*}[currents ${name}_$configuration [dict get $entry states]]
        }
    }
    lappend lines "" "* Wake-up, peak current and estimate of each state at each load" \
        "tran [number $step] [number $stop] 0 [number $step]" \
        "let slew_high = 0.8 * supply" \
        "let slew_low = 0.2 * supply"
    dict for {name entry} $functions {
        lappend lines "meas tran slew_$name trig v(sleep_$name) val=\$&slew_high fall=1 targ v(sleep_$name) val=\$&slew_low fall=1 > /dev/null"
        foreach configuration $configurations {
            lappend lines {*}[transient_figures $name ${name}_$configuration [dict get $entry states]]
        }
    }
    lappend lines ".endc"
    return [join $lines \n]\n
}

# The S1 and S2 cells of the library in signoff/vuvia.toml, each with the
# states of its function in which Y is 1.
proc wake::library {} {
    variable configurations
    return [dict map {cell body} [bench::library $configurations] {
        dict keys [states [dict get $body function] [dict get $body inputs]]
    }]
}

# The datasheet's figures of each cell in CELLS (a dict of cell and
# states) from the states' FIGURES: at each load the slowest state's
# wake-up, estimate and their ratio, and the largest peak of any state.
# A tie keeps the first state.
proc wake::slowest {figures cells where} {
    variable loads
    set result [dict create]
    dict for {cell states} $cells {
        foreach load [dict keys $loads] {
            set slowest ""
            set peak ""
            foreach bits $states {
                set name ${cell}_state_$bits
                set wake [bench::figure $figures ${name}_wake_$load $where]
                set estimate [bench::figure $figures ${name}_estimate_$load $where]
                set state_peak [bench::figure $figures ${name}_peak_$load $where]
                foreach {kind value} [list wake $wake estimate $estimate] {
                    if {$value <= 0} {
                        error "$where gives ${name}_${kind}_$load as $value, which is no time"
                    }
                }
                if {$slowest eq "" || $wake > [lindex $slowest 0]} {
                    set slowest [list $wake $estimate]
                }
                if {$peak eq "" || $state_peak > $peak} {
                    set peak $state_peak
                }
            }
            lassign $slowest wake estimate
            dict set result ${cell}_wake_$load $wake
            dict set result ${cell}_peak_$load $peak
            dict set result ${cell}_estimate_$load $estimate
            dict set result ${cell}_wake_over_estimate_$load [number [expr {double($wake) / $estimate}]]
        }
    }
    return $result
}

# The post script of the bench: the figures of run.log in SIGNOFF_DIR.
proc wake::post {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; signoff sets it for a bench's post script"
    }
    set log [file join $env(SIGNOFF_DIR) run.log]
    dict for {name value} [slowest [bench::read $log] [library] $log] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "wake.tcl"} {
    bench::main wake $argv {--post wake::post}
}
