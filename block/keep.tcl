# Marks dont_touch only what the resizer must leave as written: the sleep
# tree, the sleep ties, the isolation cells and the nets into them, and the
# Y net of every pg cell that can sleep, which may reach nothing but its
# isolation cell and pg cells of its own domain (design review, C1). The pg
# gates themselves stay free, so the resizer can buffer the nets into their
# inputs and out of awake outputs, and DONT_USE_CELLS keeps each in its
# configuration. The marks are stored in the database, so every later
# stage of the flow keeps them. ORFS sources this file inside a proc,
# hence the namespace.

namespace eval keep {
    variable kept
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $keep::root block netlist.tcl]

proc keep::instance {inst kind} {
    variable kept
    if {![$inst isDoNotTouch]} {
        $inst setDoNotTouch 1
        dict incr kept $kind
    }
}

proc keep::net {net kind} {
    variable kept
    if {![$net isDoNotTouch]} {
        $net setDoNotTouch 1
        dict incr kept $kind
    }
}

proc keep::pin_net {inst pin} {
    set iterm [$inst findITerm $pin]
    if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
        error "keep: [$inst getName] has no net on $pin"
    }
    return [$iterm getNet]
}

proc keep::kind {inst} {
    return [netlist::cell_kind [[$inst getMaster] getName]]
}

# The one output pin that drives NET, or {} where an input port, no pin or
# several pins drive it.
proc keep::driver {net} {
    foreach bterm [$net getBTerms] {
        if {[$bterm getIoType] ne "OUTPUT"} {
            return {}
        }
    }
    set drivers {}
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            lappend drivers $iterm
        }
    }
    if {[llength $drivers] != 1} {
        return {}
    }
    return [lindex $drivers 0]
}

# Whether pg_sleeptie_1 holds the SLEEP of INST low through buffers and an
# even number of inverters. Anything else may sleep, so an unclear sleep
# path counts as sleeping and its Y net is kept.
proc keep::held_awake {inst} {
    set net [pin_net $inst SLEEP]
    set inverted 0
    set seen {}
    while {$net ni $seen} {
        lappend seen $net
        set iterm [driver $net]
        if {$iterm eq ""} {
            return 0
        }
        set source [$iterm getInst]
        set kind [kind $source]
        if {$kind eq "tie"} {
            return [expr {!$inverted}]
        }
        if {$kind ni {buffer inverter}} {
            return 0
        }
        set inverted [expr {$inverted ^ ($kind eq "inverter")}]
        set net [pin_net $source A]
    }
    return 0
}

proc keep::run {} {
    variable kept [dict create ties 0 isolation 0 buffers 0 nets 0 outputs 0 isolated 0]

    # Ties, isolation cells and the outputs that can sleep
    set sleep_nets {}
    set isolated {}
    set gates 0
    foreach inst [[ord::get_db_block] getInsts] {
        set kind [kind $inst]
        switch -- [lindex $kind 0] {
            tie {
                instance $inst ties
                net [pin_net $inst LO] nets
            }
            pg {
                incr gates
                lappend sleep_nets [pin_net $inst SLEEP]
                if {[lindex $kind 1] ne "s0" && ![held_awake $inst]} {
                    net [pin_net $inst Y] outputs
                }
            }
            unknown {
                error "keep: [$inst getName] is a [[$inst getMaster] getName], which names no configuration"
            }
            isolation {
                instance $inst isolation
                lappend sleep_nets [pin_net $inst [lindex $kind 1]]
                lappend isolated [pin_net $inst A]
            }
        }
    }

    # Nets into isolation cells that no sleeping output marked, since the
    # resizer stops with RSZ-3006 where it would buffer before a kept load.
    foreach net $isolated {
        net $net isolated
    }
    if {$gates == 0} {
        error "keep: the design holds no pg gate"
    }

    # Sleep tree, from the SLEEP pins back through hd buffers and inverters
    while {[llength $sleep_nets]} {
        set sleep_nets [lassign $sleep_nets sleep_net]
        if {[$sleep_net isDoNotTouch]} {
            continue
        }
        net $sleep_net nets
        foreach iterm [$sleep_net getITerms] {
            set source [$iterm getInst]
            if {[$iterm isOutputSignal] && [kind $source] in {buffer inverter}} {
                instance $source buffers
                lappend sleep_nets [pin_net $source A]
            }
        }
    }

    puts "keep: dont_touch on [netlist::count [dict get $kept ties] {sleep tie}], [netlist::count [dict get $kept isolation] {isolation cell}],\
        [netlist::count [dict get $kept buffers] {sleep buffer}], [netlist::count [dict get $kept nets] {sleep tree net}], the Y nets\
        of the [dict get $kept outputs] of $gates pg gates that can sleep and [netlist::count [dict get $kept isolated] {other net}]\
        into isolation cells"
}

keep::run
