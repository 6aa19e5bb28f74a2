# Checks the routed demo block in the ORFS results folder that BLOCK_RESULTS
# names, with openroad -exit. The cells and nets that block/keep.tcl marked
# must reach 6_final.odb as they left synthesis, and the placement must be
# legal. block/rows.tcl judges the rows of the pg cells.

namespace eval check {
    variable faults {}
}
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

proc check::fault {message} {
    variable faults
    lappend faults $message
}

proc check::signal_nets {inst} {
    set nets {}
    foreach iterm [$inst getITerms] {
        if {[[$iterm getMTerm] getSigType] ni {SIGNAL CLOCK}} {
            continue
        }
        set net [$iterm getNet]
        dict set nets [[$iterm getMTerm] getName] [expr {$net eq "NULL" ? "" : [$net getName]}]
    }
    return $nets
}

# The terminals of NET but its antenna diodes, which read nothing (G2)
proc check::terminals {net} {
    set terminals {}
    foreach iterm [$net getITerms] {
        if {![diode $iterm]} {
            lappend terminals [[$iterm getInst] getName]/[[$iterm getMTerm] getName]
        }
    }
    foreach bterm [$net getBTerms] {
        lappend terminals [$bterm getName]
    }
    return [lsort $terminals]
}

proc check::diode {iterm} {
    return [expr {[[[$iterm getInst] getMaster] getType] eq "CORE_ANTENNACELL"}]
}

proc check::diodes {net} {
    set count 0
    foreach iterm [$net getITerms] {
        incr count [diode $iterm]
    }
    return $count
}

# Kept cells and nets, synthesis against the end
proc check::kept {synthesis final} {
    set instances 0
    foreach inst [$synthesis getInsts] {
        if {![$inst isDoNotTouch]} {
            continue
        }
        incr instances
        set name [$inst getName]
        set master [[$inst getMaster] getName]
        set routed [$final findInst $name]
        if {$routed eq "NULL"} {
            fault "$name ($master) is gone"
            continue
        }
        if {[[$routed getMaster] getName] ne $master} {
            fault "$name is [[$routed getMaster] getName], written as $master"
        }
        if {![$routed isDoNotTouch]} {
            fault "$name lost its dont_touch mark"
        }
        if {[signal_nets $routed] ne [signal_nets $inst]} {
            fault "$name is connected as {[signal_nets $routed]}, written as {[signal_nets $inst]}"
        }
    }
    set nets 0
    set diodes 0
    foreach net [$synthesis getNets] {
        if {![$net isDoNotTouch]} {
            continue
        }
        incr nets
        set routed [$final findNet [$net getName]]
        if {$routed eq "NULL"} {
            fault "net [$net getName] is gone"
            continue
        }
        if {[terminals $routed] ne [terminals $net]} {
            fault "net [$net getName] reaches {[terminals $routed]}, written as {[terminals $net]}"
        }
        incr diodes [diodes $routed]
    }
    if {$instances == 0} {
        fault "synthesis marked no instance dont_touch"
    }
    return [list $instances $nets $diodes]
}

proc check::run {} {
    variable faults
    global env
    if {![info exists env(BLOCK_RESULTS)]} {
        error "check: BLOCK_RESULTS is not set; it names the ORFS results folder"
    }
    foreach file {1_synth.odb 6_final.odb} {
        if {![file exists [file join $env(BLOCK_RESULTS) $file]]} {
            error "check: no $file in $env(BLOCK_RESULTS)"
        }
    }
    set synthesis [odb::dbDatabase_create]
    odb::read_db $synthesis [file join $env(BLOCK_RESULTS) 1_synth.odb]
    read_db [file join $env(BLOCK_RESULTS) 6_final.odb]
    set block [ord::get_db_block]

    lassign [kept [[$synthesis getChip] getBlock] $block] instances nets diodes
    if {[catch {check_placement -verbose} message]} {
        fault "check_placement: $message"
    }

    foreach message $faults {
        puts "check: FAIL $message"
    }
    if {[llength $faults]} {
        error "check: [llength $faults] faults"
    }
    puts "check: $instances dont_touch instances and $nets nets as written, [netlist::count $diodes {antenna diode}] on those nets,\
        placement legal"
}

check::run
