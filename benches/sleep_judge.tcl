# The judgement of the sleep bench: Y stays between the rails while
# asleep, and shows the function after SLEEP falls within the wake-up time
# of the wake bench, at each corner whose figures make has collected:
#   tclsh benches/sleep_judge.tcl tt ss

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]

namespace eval sleep_judge {
    # How far Y may pass a rail while asleep. Y above VPWR forward-biases the
    # p+ drains of its pull-ups into the n-well, and Y below VGND its n+
    # drains into the substrate. In a probe with the kit's models, the
    # drains of pg_nand2_1's Y passed 4.4 fA (p+) and 9.3 fA (n+) at 0.1 V
    # and tt, and 5.5 pA and 9.9 pA at ss, of the order of the sleeping
    # cell's own leakage (8 fA and 2.3 pA for pg_nand2_1_s1 with A and B
    # low). Each further 0.1 V multiplies them by about 20 at tt and 10 at ss.
    variable beyond_rail 0.1
    variable configurations {s1 s2}
}

# The S1 and S2 cells of signoff/vuvia.toml, each with its input states
# named as the bench names them.
proc sleep_judge::library {} {
    variable configurations
    return [dict map {cell body} [bench::library $configurations] {
        dict keys [bench::states [dict get $body inputs]]
    }]
}

# The state of STATES whose figure ${CELL}_state_STATE_FIGURE is the
# greatest (or least), and that figure. A tie keeps the first.
proc sleep_judge::worst {figures cell states figure where {sense greatest}} {
    set found {}
    foreach state $states {
        set value [bench::figure $figures ${cell}_state_${state}_$figure $where]
        if {![llength $found]
            || ($sense eq "greatest" && $value > [lindex $found 1])
            || ($sense eq "least" && $value < [lindex $found 1])} {
            set found [list $state $value]
        }
    }
    return $found
}

# The state and time of the slowest wake-up of CELL, or {} where every
# state's Y stays in the band. Each state is either in the band or timed.
proc sleep_judge::slowest_wake {figures cell states where} {
    set timed {}
    foreach state $states {
        set name ${cell}_state_$state
        set in_band [bench::figure $figures ${name}_wake_in_band $where]
        set has_time [dict exists $figures ${name}_wake_from_sleep]
        if {$in_band == 1 && !$has_time} {
            continue
        }
        if {$in_band != 0 || !$has_time} {
            error "$where gives ${name}_wake_in_band as $in_band [expr {$has_time ? "with" : "without"}] a wake time"
        }
        set time [dict get $figures ${name}_wake_from_sleep]
        if {$time <= 0} {
            error "$where gives ${name}_wake_from_sleep as $time, which is no time"
        }
        if {![llength $timed] || $time > [lindex $timed 1]} {
            set timed [list $state $time]
        }
    }
    return $timed
}

# The figure FIGURE of CELL, which must be the one its states give.
proc sleep_judge::cell_figure {figures cell figure value where} {
    set printed [bench::figure $figures ${cell}_$figure $where]
    if {$printed != $value} {
        error "$where gives ${cell}_$figure as $printed, where its states give $value"
    }
    return $printed
}

# Judges CELLS (a dict of cell and states) on the bench's FIGURES, read
# from WHERE, and the wake bench's WAKE_FIGURES, read from WAKE_WHERE, at
# the supply VDD. Returns a line for each cell, and fails with every cell,
# figure and value past its limit.
proc sleep_judge::judge {cells figures where wake_figures wake_where vdd} {
    variable beyond_rail
    set lines {}
    set failures {}
    dict for {cell states} $cells {
        # Asleep, between the rails
        lassign [worst $figures $cell $states above_vpwr $where] above_state above
        lassign [worst $figures $cell $states below_vgnd $where] below_state below
        lassign [worst $figures $cell $states settled $where] highest_state highest
        lassign [worst $figures $cell $states settled $where least] lowest_state lowest
        cell_figure $figures $cell above_vpwr $above $where
        cell_figure $figures $cell below_vgnd $below $where
        cell_figure $figures $cell settled_highest $highest $where
        cell_figure $figures $cell settled_lowest $lowest $where
        foreach {figure value state beyond rail} [list \
            above_vpwr $above $above_state $above VPWR \
            below_vgnd $below $below_state $below VGND \
            settled_highest $highest $highest_state [expr {$highest - $vdd}] VPWR \
            settled_lowest $lowest $lowest_state [expr {-$lowest}] VGND] {
            if {$beyond > $beyond_rail} {
                lappend failures "${cell}_$figure = $value V with inputs $state, [format %.4g $beyond] V beyond $rail, past the bound of $beyond_rail V"
            }
        }

        # Awake within the wake-up time
        set slowest [slowest_wake $figures $cell $states $where]
        set wake 0
        if {[llength $slowest]} {
            set wake [lindex $slowest 1]
        }
        cell_figure $figures $cell wake_from_sleep $wake $where
        set middle [bench::figure $wake_figures ${cell}_wake_middle $wake_where]
        if {$middle <= 0} {
            error "$wake_where gives ${cell}_wake_middle as $middle, which is no time"
        }
        if {$wake > $middle} {
            lappend failures "${cell}_wake_from_sleep = $wake s with inputs [lindex $slowest 0], past ${cell}_wake_middle = $middle s"
        }
        if {[llength $slowest]} {
            set wake_line "wake-up [format %.4g [expr {$wake * 1e9}]] ns ([lindex $slowest 0]) of [format %.4g [expr {$middle * 1e9}]] ns"
        } else {
            set wake_line "every state's Y in the band as SLEEP falls"
        }
        lappend lines [format "%-15s above VPWR %.4g mV (%s), below VGND %.4g mV (%s), settled %.4g to %.4g V, %s" \
            $cell [expr {$above * 1e3}] $above_state [expr {$below * 1e3}] $below_state $lowest $highest $wake_line]
    }
    if {[llength $failures]} {
        error "sleep judgement of $where failed:\n  [join $failures "\n  "]"
    }
    return $lines
}

# Judges the figures that make collected in FOLDER (build/benches/CORNER).
proc sleep_judge::corner {folder} {
    global root
    set corner [file tail $folder]
    lassign [char::configuration $root $corner] configuration
    set sleep [file join $folder sleep.txt]
    set wake [file join $folder wake.txt]
    return [judge [library] [bench::read $sleep] $sleep [bench::read $wake] $wake [dict get $configuration vdd]]
}

if {[info exists argv0] && [file tail $argv0] eq "sleep_judge.tcl"} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh benches/sleep_judge.tcl CORNER..."
        exit 2
    }
    set status 0
    foreach corner $argv {
        if {[catch {sleep_judge::corner [file join $root build benches $corner]} result]} {
            puts stderr "sleep_judge: $result"
            set status 1
        } else {
            puts "sleep at $corner:\n  [join $result "\n  "]"
        }
    }
    exit $status
}
