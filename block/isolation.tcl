# Finds every pg output that can be undefined during sleep and reaches the
# input of a powered cell without isolation (design review, C1):
#   tclsh block/isolation.tcl block/demo.v
# An S1 or S2 cell is switchable unless pg_sleeptie_1 holds its SLEEP low.
# Its sleep domain is the net its SLEEP comes from through hd buffers, and
# an inverter on the way makes the domain active low. A switchable output
# may reach only inputs of switchable pg cells of its own domain and the A
# input of an isolation cell that isolates in that domain. S0 cells count
# as powered, since they never switch off.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block netlist.tcl]

namespace eval isolation {
    variable connection
}

proc isolation::find {net} {
    variable connection
    return [netlist::root $connection $net]
}

# Connections of each net: pins, ports and constants.
proc isolation::connect {module} {
    variable connection [netlist::connect $module]
    foreach part {instances ports constants names} {
        variable $part [dict get $connection $part]
    }
    dict for {net values} $constants {
        if {[llength [lsort -unique $values]] > 1} {
            error "the net [name $net] is tied to [join [lsort -unique $values] { and }]"
        }
    }
}

# A name of a joined net: a port if one is on it, else its first name.
proc isolation::name {net} {
    variable ports
    variable names
    if {[dict exists $ports $net]} {
        return [lindex [dict get $ports $net] 0 0]
    }
    if {[dict exists $names $net]} {
        return [lindex [lsort [dict get $names $net]] 0]
    }
    return $net
}

proc isolation::members {part net} {
    variable connection
    return [netlist::members $connection $part $net]
}

proc isolation::drivers {net} {
    variable connection
    return [netlist::drivers $connection $net]
}

proc isolation::describe {driver} {
    lassign $driver type first second
    switch -- $type {
        pin {return "$first/$second"}
        port {return "the input port $first"}
        constant {return "the constant $first"}
    }
}

proc isolation::pin_net {name pin} {
    variable connection
    return [netlist::pin_net $connection $name $pin]
}

# The sleep domain of the net on PIN of instance NAME: its root net,
# whether it is inverted on the way, and the root's driver. Errors name
# the first net on the way without one driver.
proc isolation::trace {name pin} {
    variable instances
    set net [pin_net $name $pin]
    if {$net eq ""} {
        error "$pin is not connected"
    }
    set inverted 0
    set seen {}
    while 1 {
        if {$net in $seen} {
            error "its sleep path runs in a loop through [name $net]"
        }
        lappend seen $net
        set drivers [drivers $net]
        if {![llength $drivers]} {
            error "the net [name $net] on its sleep path has no driver"
        }
        if {[llength $drivers] > 1} {
            set described [lmap driver $drivers {describe $driver}]
            error "the net [name $net] on its sleep path has [llength $drivers] drivers: [join $described {, }]"
        }
        set driver [lindex $drivers 0]
        if {[lindex $driver 0] eq "pin"} {
            set source [lindex $driver 1]
            set kind [netlist::cell_kind [dict get $instances $source cell]]
            if {$kind in {buffer inverter}} {
                set net [pin_net $source A]
                if {$net eq ""} {
                    error "$source on its sleep path has no input"
                }
                set inverted [expr {$inverted ^ ($kind eq "inverter")}]
                continue
            }
        }
        return [list $net $inverted $driver]
    }
}

proc isolation::domain_name {domain} {
    lassign $domain net inverted
    if {$inverted} {
        return "the active-low sleep domain of [name $net]"
    }
    return "the sleep domain of [name $net]"
}

# State of each pg cell: s0, awake, switchable (with its domain) or
# unknown (with the reason).
proc isolation::states {} {
    variable instances
    set states [dict create]
    dict for {name instance} $instances {
        set kind [netlist::cell_kind [dict get $instance cell]]
        if {$kind eq "unknown"} {
            error "$name is a [dict get $instance cell], which names no configuration _s0, _s1 or _s2"
        }
        if {[lindex $kind 0] ne "pg"} {
            continue
        }
        if {[lindex $kind 1] eq "s0"} {
            dict set states $name s0
            continue
        }
        if {[catch {trace $name SLEEP} domain]} {
            dict set states $name [list unknown $domain]
            continue
        }
        lassign $domain net inverted driver
        lassign $driver type source
        if {$type eq "pin" && !$inverted && [netlist::cell_kind [dict get $instances $source cell]] eq "tie"} {
            dict set states $name awake
        } else {
            dict set states $name [list switchable [lrange $domain 0 1]]
        }
    }
    return $states
}

# Why a sleeping output in DOMAIN may not reach PIN of instance NAME, or
# {} where it may.
proc isolation::load_fault {domain name pin states} {
    variable instances
    set kind [netlist::cell_kind [dict get $instances $name cell]]
    if {[netlist::is_output $pin]} {
        return "a second driver of the net"
    }
    if {[lindex $kind 0] eq "pg"} {
        if {$pin in {SLEEP VGND VNB VPB VPWR}} {
            return "the $pin pin of a pg cell"
        }
        set state [dict get $states $name]
        switch -- [lindex $state 0] {
            s0 {return "an S0 cell, which stays powered"}
            awake {return "a pg cell held awake by pg_sleeptie_1"}
            unknown {return "a pg cell whose sleep domain is unknown"}
        }
        if {[lindex $state 1] ne $domain} {
            return "a pg cell of [domain_name [lindex $state 1]]"
        }
        return {}
    }
    if {[lindex $kind 0] eq "isolation"} {
        set sleep [lindex $kind 1]
        if {$pin ne "A"} {
            return "the $pin pin of an isolation cell"
        }
        if {[catch {trace $name $sleep} isolating]} {
            return "an isolation cell of no known sleep domain: $isolating"
        }
        lassign $isolating net inverted
        set isolating [list $net [expr {$inverted ^ ($sleep eq "SLEEP_B")}]]
        if {$isolating ne $domain} {
            return "an isolation cell that isolates in [domain_name $isolating]"
        }
        return {}
    }
    # An antenna diode reads nothing.
    if {$kind eq "diode"} {
        return {}
    }
    return "an input of a powered cell"
}

proc isolation::check {path} {
    variable instances
    set modules [netlist::read $path]
    if {[dict size $modules] != 1} {
        error "$path holds [dict size $modules] modules; the check reads one flat module"
    }
    connect [lindex [dict values $modules] 0]
    set states [states]
    if {![dict size $states]} {
        error "$path holds no pg cell"
    }
    set faults {}
    set domains {}
    set counts [dict create s0 0 awake 0 switchable 0]
    dict for {name state} $states {
        set cell [dict get $instances $name cell]
        if {[lindex $state 0] eq "unknown"} {
            lappend faults "$name ($cell): [lindex $state 1]"
            continue
        }
        dict incr counts [lindex $state 0]
        if {[lindex $state 0] ne "switchable"} {
            continue
        }
        set domain [lindex $state 1]
        lappend domains $domain
        dict for {pin net} [dict get $instances $name pins] {
            if {![netlist::is_output $pin]} {
                continue
            }
            set driver "$name ($cell) in [domain_name $domain] drives $net"
            set net [find $net]
            foreach member [members pins $net] {
                lassign $member load load_pin
                if {$load eq $name && $load_pin eq $pin} {
                    continue
                }
                set fault [load_fault $domain $load $load_pin $states]
                if {$fault ne ""} {
                    lappend faults "$driver into $load/$load_pin ([dict get $instances $load cell]): $fault"
                }
            }
            foreach member [members ports $net] {
                lassign $member port direction
                lappend faults "$driver into the $direction port $port"
            }
            foreach value [lsort -unique [members constants $net]] {
                lappend faults "$driver, which is tied to $value"
            }
        }
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    set switchable [dict get $counts switchable]
    set domains [llength [lsort -unique $domains]]
    return "[netlist::count $switchable {switchable pg cell}] in [netlist::count $domains {sleep domain}], each output\
        isolated or kept in its domain; [dict get $counts awake] held awake by pg_sleeptie_1,\
        [dict get $counts s0] in S0"
}

if {$argc != 1} {
    puts stderr "usage: tclsh block/isolation.tcl NETLIST"
    exit 2
}
set path [lindex $argv 0]
if {[catch {isolation::check $path} message]} {
    foreach line [split $message \n] {
        puts "isolation: $line"
    }
    exit 1
}
puts "isolation: $path: $message"
