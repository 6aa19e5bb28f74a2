# Checks that a netlist uses every cell that the configuration's [library]
# lists, and no cell of ours that it does not list:
#   tclsh block/cells.tcl signoff/vuvia.toml block/demo.v
# Ours is every instantiated module that is neither a sky130_fd_sc_hd cell
# nor a module of the same file.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char toml.tcl]
source [file join $root block netlist.tcl]

proc listed_cells {path} {
    set config [toml::read $path]
    if {![dict exists $config library cells]} {
        error "$path lists no \[library\] cells"
    }
    set cells [dict get $config library cells]
    if {![llength $cells]} {
        error "$path lists no \[library\] cells"
    }
    return $cells
}

# Instances of each cell of ours in the netlist.
proc our_cells {modules path} {
    set counts [dict create]
    set instances 0
    dict for {name module} $modules {
        foreach instance [dict get $module instances] {
            incr instances
            set cell [dict get $instance cell]
            if {[string match sky130_fd_sc_hd__* $cell] || [dict exists $modules $cell]} {
                continue
            }
            dict incr counts $cell
        }
    }
    if {!$instances} {
        error "$path holds no instance"
    }
    return $counts
}

if {$argc != 2} {
    puts stderr "usage: tclsh block/cells.tcl CONFIG NETLIST"
    exit 2
}
lassign $argv config_path netlist_path
if {[catch {
    set listed [listed_cells $config_path]
    set used [our_cells [netlist::read $netlist_path] $netlist_path]
} message]} {
    puts "cells: $message"
    exit 1
}

set reasons {}
foreach cell $listed {
    if {![dict exists $used $cell]} {
        lappend reasons "cells: $netlist_path does not use $cell, which $config_path lists"
    }
}
foreach cell [lsort [dict keys $used]] {
    if {$cell ni $listed} {
        set count [dict get $used $cell]
        set instances [expr {$count == 1 ? "1 instance" : "$count instances"}]
        lappend reasons "cells: $netlist_path uses $cell ($instances), which $config_path does not list"
    }
}
if {[llength $reasons]} {
    puts [join $reasons \n]
    exit 1
}
set counts {}
foreach cell $listed {
    lappend counts "[dict get $used $cell] $cell"
}
puts "cells: $netlist_path uses all [llength $listed] cells of $config_path ([join $counts {, }])"
