# Figures of the benches, as their decks and scripts print them: one
# "name = number" a line, in SI units. A run's log holds other lines of
# ngspice's, which are passed over, but a line that names a figure must
# give it a number. Below them, what the deck generators share.
#   tclsh benches/bench.tcl collect OUTPUT CORNER SPEC_FOLDER BENCH...

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char characterise.tcl]
source [file join $root assembly describe.tcl]
source [file join $root assembly label.tcl]

namespace eval bench {
    variable generator benches/bench.tcl
    # A deck tells its corners apart by the supply it reads back from a
    # source, which names a corner this close to the corner's vdd.
    variable supply_match 1e-6
}

# A dict of the figures in the log at PATH.
proc bench::read {path} {
    if {![file readable $path]} {
        error "no bench log $path"
    }
    set file [open $path]
    set text [::read $file]
    close $file
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path line $number: $name is '$value', no number"
        }
        if {[dict exists $figures $name]} {
            error "$path line $number: $name is given twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# The figure NAME of FIGURES, which must be there.
proc bench::figure {figures name {where ""}} {
    if {![dict exists $figures $name]} {
        if {$where eq ""} {
            error "no figure $name"
        }
        error "$where has no figure $name"
    }
    return [dict get $figures $name]
}

# The figures of each BENCH run by `signoff sim` into SPEC at CORNER,
# from the deck's log and the post script's, written as one sorted list.
proc bench::collect {output corner spec benches} {
    variable generator
    if {![llength $benches]} {
        error "no bench given"
    }
    set figures [dict create]
    foreach name $benches {
        set folder [file join $spec $name $corner]
        set logs [list [file join $folder run.log]]
        if {[file exists [file join $folder post.log]]} {
            lappend logs [file join $folder post.log]
        }
        set count 0
        foreach log $logs {
            dict for {figure value} [read $log] {
                if {[dict exists $figures $figure]} {
                    error "$figure is given twice, the second time in $log"
                }
                dict set figures $figure $value
                incr count
            }
        }
        if {!$count} {
            error "bench $name printed no figure at $corner"
        }
    }
    set lines [list "# Figures of the benches [join $benches {, }] at $corner, collected by $generator"]
    foreach figure [lsort [dict keys $figures]] {
        lappend lines "$figure = [dict get $figures $figure]"
    }
    file mkdir [file dirname $output]
    set file [open $output w]
    puts $file [join $lines \n]
    close $file
}

# Runs SCRIPT in the caller, and where it fails prints "NAME: message"
# and exits 1.
proc bench::exit_on_failure {name script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

# The library's cells in signoff/vuvia.toml whose configuration is one of
# CONFIGURATIONS, in its order, each with its function's description.
proc bench::library {configurations} {
    global root
    set configuration [toml::read [file join $root signoff vuvia.toml]]
    set cells [dict create]
    foreach cell [dict get $configuration library cells] {
        if {![regexp {^(.*)_(s[0-9]+)$} $cell -> function configuration_name]} {
            continue
        }
        if {$configuration_name ni $configurations} {
            continue
        }
        lassign [describe::load [file join $root cells $function.tcl]] name body
        dict set cells $cell $body
    }
    if {![dict size $cells]} {
        error "signoff/vuvia.toml lists no [join [string toupper $configurations] { or }] cell"
    }
    return $cells
}

# The description of each function whose file DESCRIPTIONS names, by its
# name in the order given. Each must describe a gate, and once.
proc bench::functions {descriptions} {
    if {![llength $descriptions]} {
        error "no cell description given"
    }
    set functions [dict create]
    foreach path $descriptions {
        lassign [describe::load $path] name body kind
        if {$kind ne "gate"} {
            error "$name is a $kind cell, which has no SLEEP"
        }
        if {[dict exists $functions $name]} {
            error "$name is given twice"
        }
        dict set functions $name $body
    }
    return $functions
}

# The first line of a deck: what it holds, its generator, and the folders
# of DESCRIPTIONS in the order given, each from the project's root where
# it lies inside.
proc bench::title {subject generator descriptions} {
    global root
    set folders {}
    foreach path $descriptions {
        set folder [file dirname [file normalize $path]]/
        if {[string first $root/ $folder] == 0} {
            set folder [string range $folder [string length $root/] end]
        }
        if {$folder ni $folders} {
            lappend folders $folder
        }
    }
    return "$subject, generated by $generator from [join $folders { and }]"
}

# Input states as the decks name them, 01 for A low and B high, each with
# the level nets of the inputs in port order.
proc bench::states {inputs} {
    set states {}
    foreach state [logic::states $inputs] {
        set bits [dict values $state]
        dict set states [join $bits ""] [lmap bit $bits {expr {$bit ? "high" : "low"}}]
    }
    return $states
}

# Nets of one instance in the cells' port order: the LEVELS of the inputs,
# and the NETS of SLEEP, the supplies and Y.
proc bench::connections {inputs levels nets} {
    foreach input $inputs level $levels {
        dict set nets $input $level
    }
    return [lmap port [label::order $inputs] {dict get $nets $port}]
}

# The corners of the limits file, each a dict of name, vdd and grids, the
# slews and loads (ns and pF) of each function's twin in TWINS (a dict of
# function and twin) in the kit's Liberty of that corner.
proc bench::corners {twins} {
    global root
    variable supply_match
    set configuration [toml::read [file join $root signoff vuvia.toml]]
    set limits [toml::read [file join $root [dict get $configuration {} include]]]
    set corners {}
    foreach entry [dict get $limits corner] {
        lassign [char::configuration $root [dict get $entry name]] corner
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        foreach other $corners {
            if {abs([dict get $other vdd] - $vdd) < $supply_match} {
                error "the corners [dict get $other name] and $name share the supply $vdd V, which the deck tells them apart by"
            }
        }
        set grids [dict create]
        dict for {function twin} $twins {
            dict set grids $function [char::twin_grid $corner $twin]
        }
        lappend corners [dict create name $name vdd $vdd grids $grids]
    }
    return $corners
}

# CORNERS, each with the values of POINTS in its grids, written with
# FORMAT. POINTS holds parameters, in whose names FUNCTION stands for each
# function's, each with its entry of the grid: {ramp INDEX} for the
# rail-to-rail time in s of an input whose slew is the INDEXth, or {load
# INDEX} for the INDEXth load in F.
proc bench::grid_values {corners points format} {
    return [lmap corner $corners {
        set values [dict create]
        dict for {function grid} [dict get $corner grids] {
            lassign $grid slews loads
            dict for {parameter point} $points {
                lassign $point kind index
                switch -- $kind {
                    ramp {set value [expr {[lindex $slews $index] * 1e-9 / 0.6}]}
                    load {set value [expr {[lindex $loads $index] * 1e-12}]}
                    default {error "no grid entry '$kind'"}
                }
                dict set values [string map [list FUNCTION $function] $parameter] [format $format $value]
            }
        }
        dict replace $corner values $values
    }]
}

# The .param lines of the values of the first of CORNERS, which hold
# until .control sets those of the corner at which the deck runs.
proc bench::parameters {corners} {
    return [lmap {name value} [dict get [lindex $corners 0] values] {string cat ".param $name = $value"}]
}

# The .control lines that set the values of the corner whose supply is
# the dc value of the source SOURCE, and end the run with BENCH's message
# where no corner's is. COMMAND sets each value: alterparam for the
# netlist's parameters, which the reset after it brings in, or let for
# vectors of .control.
proc bench::corner_branches {corners source bench {command alterparam}} {
    variable supply_match
    set lines [list "let supply = @$source\[dc\]" "let known = 0"]
    foreach corner $corners {
        lappend lines "if abs(supply - [dict get $corner vdd]) < $supply_match" \
            "  * [dict get $corner name]" \
            "  let known = 1"
        dict for {name value} [dict get $corner values] {
            lappend lines "  $command $name = $value"
        }
        lappend lines "end"
    }
    lappend lines "if known = 0" \
        "  echo \"$bench: the deck has no corner at a supply of \$&supply V\"" \
        "  quit 1" \
        "end"
    if {$command eq "alterparam"} {
        lappend lines "reset"
    }
    return $lines
}

# The command line of the deck generator whose namespace is NAME. OUTPUT
# DESCRIPTION... writes the deck of NAME::deck to OUTPUT, and an option of
# OPTIONS (a dict of option and command) given alone runs its command. A
# failure prints "NAME: message" and exits 1, a wrong command line the
# usage with exit 2.
proc bench::main {name arguments {options {}}} {
    set program "tclsh [set ::${name}::generator]"
    set usage [list "$program OUTPUT DESCRIPTION..."]
    foreach option [dict keys $options] {
        lappend usage "$program $option"
    }
    set given [lmap argument $arguments {expr {[dict exists $options $argument] ? $argument : [continue]}}]
    if {[llength $arguments] == 1 && [llength $given] == 1} {
        exit_on_failure $name [dict get $options $given]
    } elseif {![llength $arguments] || [llength $given]} {
        puts stderr "usage: [join $usage { or }]"
        exit 2
    } else {
        exit_on_failure $name {
            set deck [${name}::deck [lrange $arguments 1 end]]
            set file [open [lindex $arguments 0] w]
            puts -nonewline $file $deck
            close $file
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "bench.tcl"} {
    if {[lindex $argv 0] ne "collect" || [llength $argv] < 5} {
        puts stderr "usage: tclsh benches/bench.tcl collect OUTPUT CORNER SPEC_FOLDER BENCH..."
        exit 2
    }
    bench::exit_on_failure bench {bench::collect {*}[lrange $argv 1 3] [lrange $argv 4 end]}
}
