# Compares the netlist a flow wrote with the netlist it was given:
#   tclsh block/repair.tcl block/demo.v FINAL [NET ...]
# Every pg instance must keep its master, so that each pg master comes as
# often in both. Each NET of the given netlist must carry at least one
# buffer that the flow inserted, on its way to the loads it had. The
# buffers the flow inserted before pg inputs and after pg outputs are
# counted.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block netlist.tcl]

namespace eval repair {}

# The connection of the one flat module of PATH.
proc repair::read {path} {
    set modules [netlist::read $path]
    if {[dict size $modules] != 1} {
        error "$path holds [dict size $modules] modules; the check reads one flat module"
    }
    return [netlist::connect [lindex [dict values $modules] 0]]
}

proc repair::cell {connection name} {
    return [dict get $connection instances $name cell]
}

proc repair::is_pg {cell} {
    return [string match pg_* $cell]
}

# Pg masters and instances

proc repair::masters {connection} {
    set counts [dict create]
    dict for {name instance} [dict get $connection instances] {
        if {[is_pg [dict get $instance cell]]} {
            dict incr counts [dict get $instance cell]
        }
    }
    return $counts
}

proc repair::master_faults {given final given_path final_path} {
    set faults {}
    set given_counts [masters $given]
    set final_counts [masters $final]
    foreach master [lsort -unique [concat [dict keys $given_counts] [dict keys $final_counts]]] {
        set before [expr {[dict exists $given_counts $master] ? [dict get $given_counts $master] : 0}]
        set after [expr {[dict exists $final_counts $master] ? [dict get $final_counts $master] : 0}]
        if {$before != $after} {
            lappend faults "$final_path has $after $master where $given_path has $before"
        }
    }
    dict for {name instance} [dict get $given instances] {
        set master [dict get $instance cell]
        if {![is_pg $master] || ![dict exists $final instances $name]} {
            continue
        }
        set now [cell $final $name]
        if {$now ne $master} {
            lappend faults "$name is $now in $final_path, $master in $given_path"
        }
    }
    if {![dict size $given_counts]} {
        lappend faults "$given_path holds no pg cell"
    }
    return $faults
}

# Inserted buffers

# The instances of FINAL that are not in GIVEN and buffer or invert.
proc repair::inserted {given final} {
    set buffers {}
    dict for {name instance} [dict get $final instances] {
        if {![dict exists $given instances $name]
                && [netlist::cell_kind [dict get $instance cell]] in {buffer inverter}} {
            lappend buffers $name
        }
    }
    return $buffers
}

# Inserted buffers whose output reaches a pg input, and those whose input
# a pg output drives.
proc repair::around_pg {final buffers} {
    set before 0
    set after 0
    foreach buffer $buffers {
        set into_pg 0
        set from_pg 0
        dict for {pin net} [dict get $final instances $buffer pins] {
            set net [netlist::root $final $net]
            foreach member [netlist::members $final pins $net] {
                lassign $member name other
                if {$name eq $buffer || ![is_pg [cell $final $name]]} {
                    continue
                }
                if {[netlist::is_output $pin] && ![netlist::is_output $other] && $other ni {SLEEP VGND VNB VPB VPWR}} {
                    set into_pg 1
                }
                if {$pin eq "A" && [netlist::is_output $other]} {
                    set from_pg 1
                }
            }
        }
        incr before $into_pg
        incr after $from_pg
    }
    return [list $before $after]
}

# Forced nets

# The driver of NET in CONNECTION: {pin NAME PIN} or {port BIT}.
proc repair::driver {connection net path} {
    set root [netlist::root $connection $net]
    if {![dict exists $connection pins $root] && ![dict exists $connection ports $root]} {
        error "$path has no net $net"
    }
    set drivers [netlist::drivers $connection $root]
    if {[llength $drivers] != 1} {
        error "$net in $path has [llength $drivers] drivers"
    }
    lassign [lindex $drivers 0] type value
    if {$type eq "constant"} {
        error "$net in $path is tied to $value"
    }
    return [lindex $drivers 0]
}

# The loads of a net: instance names and output ports.
proc repair::loads {connection net} {
    set loads {}
    foreach member [netlist::members $connection pins $net] {
        if {![netlist::is_output [lindex $member 1]]} {
            lappend loads [lindex $member 0]
        }
    }
    foreach member [netlist::members $connection ports $net] {
        if {[lindex $member 1] eq "output"} {
            lappend loads [lindex $member 0]
        }
    }
    return [lsort -unique $loads]
}

# Why NET of GIVEN is not buffered in FINAL as it must be, or the number of
# inserted buffers on it.
proc repair::forced {given final buffers net given_path final_path} {
    set driver [driver $given $net $given_path]
    set written [loads $given [netlist::root $given $net]]
    if {[lindex $driver 0] eq "port"} {
        set start [netlist::root $final [lindex $driver 1]]
        if {![dict exists $final ports $start]} {
            error "$final_path has no port [lindex $driver 1], which drives $net"
        }
    } else {
        lassign $driver - name pin
        if {![dict exists $final instances $name]} {
            error "$final_path has no $name, which drives $net"
        }
        set start [netlist::pin_net $final $name $pin]
        if {$start eq ""} {
            error "$name/$pin, which drives $net, is open in $final_path"
        }
    }
    set tree {}
    set reached {}
    set nets [list $start]
    while {[llength $nets]} {
        set nets [lassign $nets current]
        foreach load [loads $final $current] {
            if {$load in $buffers && $load ni $tree} {
                lappend tree $load
                dict for {pin output} [dict get $final instances $load pins] {
                    if {[netlist::is_output $pin]} {
                        lappend nets [netlist::root $final $output]
                    }
                }
            } else {
                lappend reached $load
            }
        }
    }
    set faults {}
    foreach load $written {
        if {$load ni $reached} {
            lappend faults "$net no longer reaches $load in $final_path"
        }
    }
    if {![llength $tree]} {
        lappend faults "$net carries no inserted buffer in $final_path"
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return [list [llength $tree] [llength $written]]
}

proc repair::check {given_path final_path nets} {
    set given [read $given_path]
    set final [read $final_path]
    set faults [master_faults $given $final $given_path $final_path]
    set buffers [inserted $given $final]
    set lines {}
    foreach net $nets {
        if {[catch {forced $given $final $buffers $net $given_path $final_path} result]} {
            lappend faults {*}[split $result \n]
            continue
        }
        lassign $result count loads
        lappend lines "$net carries [netlist::count $count {inserted buffer}] to its [netlist::count $loads load]"
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    set given_counts [masters $given]
    set counts [lmap master [lsort -dictionary [dict keys $given_counts]] {
        format "%d %s" [dict get $given_counts $master] $master
    }]
    lassign [around_pg $final $buffers] before after
    return [concat \
        [list "$final_path keeps every pg instance of $given_path as written ([join $counts {, }])" \
            "the flow inserted [llength $buffers] buffers and inverters, $before before pg inputs and $after after pg outputs"] \
        $lines]
}

if {$argc < 2} {
    puts stderr "usage: tclsh block/repair.tcl GIVEN FINAL \[NET ...\]"
    exit 2
}
set nets [lassign $argv given_path final_path]
if {[catch {repair::check $given_path $final_path $nets} message]} {
    foreach line [split $message \n] {
        puts "repair: $line"
    }
    exit 1
}
foreach line $message {
    puts "repair: $line"
}
