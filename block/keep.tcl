# Marks the pg gates, the sleep ties, the isolation cells, the hd buffers of
# the sleep tree and the nets between them dont_touch. The marks are stored
# in the database, so every later stage of the flow keeps them. ORFS
# sources this file inside a proc, hence the namespace.

namespace eval keep {
    variable kept
}

proc keep::instance {inst kind} {
    variable kept
    if {![$inst isDoNotTouch]} {
        $inst setDoNotTouch 1
        dict incr kept $kind
    }
}

proc keep::net {net} {
    variable kept
    if {![$net isDoNotTouch]} {
        $net setDoNotTouch 1
        dict incr kept nets
    }
}

proc keep::pin_net {inst pin} {
    set iterm [$inst findITerm $pin]
    if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
        error "keep: [$inst getName] has no net on $pin"
    }
    return [$iterm getNet]
}

proc keep::run {} {
    variable kept [dict create gates 0 ties 0 isolation 0 buffers 0 nets 0]

    # Cells and their sleep and output nets
    set sleep_nets {}
    foreach inst [[ord::get_db_block] getInsts] {
        set master [[$inst getMaster] getName]
        if {[string match pg_sleeptie_* $master]} {
            instance $inst ties
            net [pin_net $inst LO]
        } elseif {[string match pg_* $master]} {
            instance $inst gates
            net [pin_net $inst Y]
            lappend sleep_nets [pin_net $inst SLEEP]
        } elseif {[string match sky130_fd_sc_hd__lpflow_inputiso* $master]} {
            instance $inst isolation
            lappend sleep_nets [pin_net $inst SLEEP]
        }
    }
    if {[dict get $kept gates] == 0} {
        error "keep: the design holds no pg gate"
    }

    # Sleep tree, from the SLEEP pins back through hd buffers
    while {[llength $sleep_nets]} {
        set sleep_nets [lassign $sleep_nets sleep_net]
        if {[$sleep_net isDoNotTouch]} {
            continue
        }
        net $sleep_net
        foreach iterm [$sleep_net getITerms] {
            set driver [$iterm getInst]
            if {[$iterm isOutputSignal]
                    && [string match sky130_fd_sc_hd__buf_* [[$driver getMaster] getName]]} {
                instance $driver buffers
                lappend sleep_nets [pin_net $driver A]
            }
        }
    }

    puts "keep: dont_touch on [dict get $kept gates] pg gates, [dict get $kept ties] sleep ties,\
        [dict get $kept isolation] isolation cells, [dict get $kept buffers] sleep buffers\
        and [dict get $kept nets] nets"
}

keep::run
