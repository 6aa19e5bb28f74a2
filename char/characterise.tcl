# Characterises one cell at one corner:
#   tclsh char/characterise.tcl CELL CORNER RESULT [-points {{slew load} ...}] [-scale S]
#       [-tasks {arc_A ...}] [-configuration signoff/vuvia.toml]
# writes one ngspice deck into the run folder beside RESULT (RESULT without
# its extension), runs it on one thread, and writes the tables to RESULT.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char toml.tcl]
source [file join $root char liberty_reader.tcl]
source [file join $root char deck.tcl]
source [file join $root char logic.tcl]
source [file join $root assembly describe.tcl]

namespace eval char {
    # An output counts as settled within this share of the supply.
    variable settled 0.02
    variable kit_cells sky130_fd_sc_hd
}

proc char::fail {where message} {
    error "characterise $where: $message"
}

# Corner dict (name process vdd temp) and simulator options, from the
# project's sign-off configuration and the limits file it includes.
proc char::configuration {root corner {path ""}} {
    if {$path eq ""} {
        set path [file join $root signoff vuvia.toml]
    }
    set configuration [toml::read $path]
    if {![dict exists $configuration {} include]} {
        error "characterise: $path includes no limits file"
    }
    set limits [toml::read [file join $root [dict get $configuration {} include]]]
    if {![dict exists $configuration spice options]} {
        error "characterise: $path has no \[spice\] options"
    }
    set options [dict get $configuration spice options]
    if {![regexp {^gmin=\S+} $options]} {
        error "characterise: the \[spice\] options '$options' do not start with gmin"
    }
    if {![dict exists $limits corner]} {
        error "characterise: the limits file has no \[\[corner\]\]"
    }
    foreach entry [dict get $limits corner] {
        if {[dict get $entry name] eq $corner} {
            foreach key {process vdd temp} {
                if {![dict exists $entry $key]} {
                    error "characterise: corner $corner has no $key"
                }
            }
            return [list [dict create name $corner process [dict get $entry process] \
                vdd [dict get $entry vdd] temp [dict get $entry temp]] $options]
        }
    }
    error "characterise: no corner '$corner' in the limits file"
}

# The kit's name of a corner, e.g. tt_025C_1v80.
proc char::corner_name {corner} {
    set temp [dict get $corner temp]
    if {$temp < 0} {
        set temperature [format n%02d [expr {-$temp}]]
    } else {
        set temperature [format %03d $temp]
    }
    set vdd [format %.2f [dict get $corner vdd]]
    return "[dict get $corner process]_${temperature}C_[string map {. v} $vdd]"
}

proc char::kit_library {corner} {
    global env
    variable kit_cells
    if {![info exists env(PDK_ROOT)]} {
        error "characterise: PDK_ROOT is not set"
    }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set path [file join $env(PDK_ROOT) $pdk libs.ref $kit_cells lib ${kit_cells}__[corner_name $corner].lib]
    if {![file readable $path]} {
        error "characterise: no kit Liberty $path for corner [dict get $corner name]"
    }
    return $path
}

# Slews and loads of the twin's first delay table.
proc char::twin_grid {corner twin} {
    set cell [liberty::read_cell [kit_library $corner] $twin]
    set output [lindex [liberty::children $cell pin Y] 0]
    if {$output eq ""} {
        error "characterise: the twin $twin has no pin Y"
    }
    set timing [lindex [liberty::children $output timing] 0]
    if {$timing eq ""} {
        error "characterise: the twin $twin has no timing on Y"
    }
    lassign [liberty::table $cell Y [liberty::attribute $timing related_pin] cell_rise] slews loads
    if {[llength $slews] != 7 || [llength $loads] != 7} {
        error "characterise: the twin $twin's grid is [llength $slews] by [llength $loads], not 7 by 7"
    }
    return [list $slews $loads]
}

# The kit's combined library section for PROCESS, written out with only the
# FET subcircuits in DEVICES, to PATH. The text of each model is the kit's;
# parsing the 2 MB of every other FET took 8 to 11 s a deck. The devices
# are the only elements of our netlists, which char::devices makes sure of,
# so the section's other model files are left out.
proc char::models {library process devices path} {
    if {![file readable $library]} {
        error "characterise: no kit model library $library"
    }
    set file [open $library]
    set lines [split [read $file] \n]
    close $file
    set start [lsearch -regexp $lines "^\\.lib\\s+$process\\s*\$"]
    set end [lsearch -regexp $lines "^\\.endl\\s+$process\\s*\$"]
    if {$start < 0 || $end < $start} {
        error "characterise: no section '$process' in $library"
    }
    set folder [file dirname $library]
    set kept {}
    set found_fets 0
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        if {[regexp {^\.param\s} $line]} {
            lappend kept $line
        } elseif {[regexp {^\.include\s+(\S+)} $line -> name]} {
            if {[regexp {^continuous/(parameters_.*|models_global)\.spice$} $name]} {
                lappend kept ".include [file join $folder $name]"
            } elseif {$name eq "continuous/models_fet.spice"} {
                lappend kept {*}[fets [file join $folder $name] $devices]
                set found_fets 1
            }
        }
    }
    if {!$found_fets} {
        error "characterise: the section '$process' of $library includes no continuous/models_fet.spice"
    }
    file mkdir [file dirname $path]
    set file [open $path w]
    puts $file "* The section $process of $library, with the subcircuits of [join $devices {, }] alone; written by char/characterise.tcl"
    puts $file [join $kept \n]
    close $file
}

# Lines of the FET model file outside any subcircuit, and the subcircuits
# named in DEVICES.
proc char::fets {path devices} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set kept {}
    set inside 0
    set keep 0
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside 1
            set keep [expr {$name in $devices}]
            if {$keep} {
                lappend found $name
            }
        }
        if {!$inside || $keep} {
            lappend kept $line
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }
    foreach device $devices {
        if {$device ni $found} {
            error "characterise: $path has no subcircuit $device"
        }
    }
    return $kept
}

# Device subcircuits of an extracted netlist. Any element but these
# subcircuit calls and capacitors is refused.
proc char::devices {netlist cell} {
    set file [open $netlist]
    set lines [split [read $file] \n]
    close $file
    set devices {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [regexp -nocase {^\.(subckt|ends)} $line]} {
            continue
        }
        switch -regexp -- [string tolower [string index $line 0]] {
            x {
                set name [lindex [regexp -all -inline {\S+} [lindex [split $line =] 0]] end-1]
                if {![regexp {^sky130_fd_pr__(nfet|pfet)_} $name]} {
                    error "characterise: $netlist calls '$name', which is no kit FET"
                }
                if {$name ni $devices} {
                    lappend devices $name
                }
            }
            c {}
            default {
                error "characterise: $netlist holds '$line', which the reduced models cannot simulate"
            }
        }
    }
    return [lsort $devices]
}

# Port order of the extracted netlist's subcircuit.
proc char::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "characterise: no extracted netlist $netlist; run signoff extract"
    }
    set file [open $netlist]
    set text [read $file]
    close $file
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "characterise: $netlist has no .subckt $cell"
    }
    return [string toupper $ports]
}

proc char::tasks {function inputs switched middle points slews} {
    set tasks {}
    foreach pin $inputs {
        lassign [logic::sensitising $function $inputs $pin] states edge quiet
        dict set tasks arc_$pin [dict create kind arc pin $pin edge $edge states $states \
            probe $middle points $points]
        if {![llength $quiet]} {
            error "characterise: $pin has no state in which the output stays, for its input power"
        }
        set load [lindex $middle 1]
        dict set tasks input_$pin [dict create kind input pin $pin states $quiet \
            probe $middle points [lmap slew $slews {list $slew $load}]]
    }
    set zero [dict create]
    foreach pin $inputs {
        dict set zero $pin 0
    }
    dict set tasks sleep [dict create kind sleep state $zero probe $middle \
        points [lmap slew $slews {list $slew [lindex $middle 1]}]]
    set states {}
    foreach asleep {0 1} {
        foreach state [logic::states $inputs] {
            lappend states [dict merge $state [dict create SLEEP $asleep]]
        }
    }
    dict set tasks leakage [dict create kind leakage states $states]
    if {$switched} {
        dict set tasks wake [dict create kind wake states [logic::states_where $function $inputs 1] \
            probe $middle points $points]
    }
    return $tasks
}

# Runs deck.sp in FOLDER on one thread and returns the path of its log.
proc char::simulate {folder where} {
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=8"
    close $file
    set log [file join $folder deck.log]
    set here [pwd]
    cd $folder
    set status [catch {exec stdbuf -oL -eL ngspice -b deck.sp >& $log} message]
    cd $here
    if {$status} {
        fail $where "ngspice ended with an error ([lindex $::errorCode 0]): see $log"
    }
    return $log
}

proc char::main {arguments} {
    global root
    if {[llength $arguments] < 3 || [llength $arguments] % 2 == 0} {
        error "usage: tclsh char/characterise.tcl CELL CORNER RESULT \[-points LIST\] \[-scale S\] \[-tasks NAMES\] \[-configuration FILE\]"
    }
    lassign $arguments cell corner_name result
    set settings [dict create -points {} -scale 1 -tasks {} -configuration ""]
    foreach {key value} [lrange $arguments 3 end] {
        if {![dict exists $settings $key]} {
            error "characterise: unknown option $key"
        }
        dict set settings $key $value
    }
    if {![regexp {^(.+)_(s[0-2])$} $cell -> function_name configuration]} {
        error "characterise: '$cell' is no cell name of the form FUNCTION_s0, _s1 or _s2"
    }
    lassign [describe::load [file join $root cells $function_name.tcl]] name body
    lassign [configuration $root $corner_name [dict get $settings -configuration]] corner options
    set inputs [dict get $body inputs]
    set function [dict get $body function]
    lassign [twin_grid $corner [dict get $body twin]] slews loads
    set netlist [file join $root build extracted $cell.spice]
    set ports [ports $netlist $cell]
    foreach port [concat $inputs SLEEP VGND VNB VPB VPWR Y] {
        if {$port ni $ports} {
            error "characterise: the port $port is missing from $netlist"
        }
    }
    set middle [list 3 3]
    set points [dict get $settings -points]
    if {![llength $points]} {
        foreach slew {0 1 2 3 4 5 6} {
            foreach load {0 1 2 3 4 5 6} {
                lappend points [list $slew $load]
            }
        }
    }
    set switched [expr {$configuration ne "s0"}]
    set tasks [tasks $function $inputs $switched $middle $points {0 1 2 3 4 5 6}]
    if {[llength [dict get $settings -tasks]]} {
        # Energies need the leakage of every state.
        set wanted [concat [dict get $settings -tasks] leakage]
        set tasks [dict filter $tasks script {key value} {expr {$key in $wanted}}]
    }
    global env
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set folder [file rootname [file normalize $result]]
    file delete -force $folder
    file mkdir $folder
    set models [file join $folder models.spice]
    char::models [file join $env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice] \
        [dict get $corner process] [devices $netlist $cell] $models
    set setup [dict create cell $cell corner $corner_name vdd [dict get $corner vdd] \
        temp [dict get $corner temp] process [dict get $corner process] models $models \
        netlist $netlist ports $ports inputs $inputs options $options \
        slews [lmap slew $slews {format %.7ge-9 $slew}] \
        loads [lmap load $loads {format %.7ge-12 $load}] \
        scale [dict get $settings -scale] tasks [dict values $tasks] switched $switched]

    dict for {name text} [deck::write $setup] {
        set file [open [file join $folder $name] w]
        puts -nonewline $file $text
        close $file
    }
    set where "$cell at $corner_name"
    set log [simulate $folder $where]
    set records [parse::log $log $where]
    set tables [results::build $setup [dict values $tasks] $records $where]
    dict set tables cell $cell
    dict set tables function_name $function_name
    dict set tables configuration $configuration
    dict set tables corner $corner
    dict set tables function $function
    dict set tables inputs $inputs
    dict set tables twin [dict get $body twin]
    dict set tables slews $slews
    dict set tables loads $loads
    set file [open $result w]
    puts $file "# Characterisation of $cell at $corner_name, written by char/characterise.tcl from $log"
    dict for {key value} $tables {
        puts $file [list $key $value]
    }
    close $file
}

source [file join $root char parse.tcl]
source [file join $root char results.tcl]

if {[info exists argv0] && [file tail $argv0] eq "characterise.tcl"} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
