# The synthesis Liberty, whose areas are virtual:
#   tclsh char/virtual.tcl INPUT OUTPUT
# A cell FUNCTION_sN gets the area A x d0 / dn, after "A power-gated
# via-configurable logic block for structured ASICs", Section IV, equation 1,
# so that synthesis prefers slower, power-gated configurations off the
# critical path. A tie cell, named otherwise and without arcs, keeps its
# area. The output is the input text with only the library name and the
# cells' area lines changed.

source [file join [file dirname [info script]] liberty_reader.tcl]

namespace eval virtual {
    variable digits 6
}

proc virtual::name {cell} {
    return [lindex [dict get $cell arguments] 0]
}

# The middle entry of a table's grid: {slew load value}.
proc virtual::middle {cell type related output} {
    set pin [liberty::child $cell pin $output]
    set timings {}
    foreach timing [liberty::children $pin timing] {
        if {[liberty::has $timing related_pin] && [liberty::attribute $timing related_pin] eq $related} {
            lappend timings $timing
        }
    }
    set where "[name $cell]: the $type table from $related to $output"
    if {![llength $timings]} {
        error "[name $cell] has no timing group from $related to $output"
    } elseif {[llength $timings] > 1} {
        error "[name $cell] has [llength $timings] timing groups from $related to $output; one is expected"
    }
    set tables [liberty::children [lindex $timings 0] $type]
    if {![llength $tables]} {
        error "[name $cell] has no $type table from $related to $output"
    } elseif {[llength $tables] > 1} {
        error "[name $cell] has [llength $tables] $type tables from $related to $output; one is expected"
    }
    set table [lindex $tables 0]
    set slews [lindex [liberty::numbers [liberty::attribute $table index_1]] 0]
    set loads [lindex [liberty::numbers [liberty::attribute $table index_2]] 0]
    set rows [liberty::numbers [liberty::attribute $table values]]
    if {[llength $slews] % 2 == 0 || [llength $loads] % 2 == 0} {
        error "$where has [llength $slews] slews and [llength $loads] loads; a middle entry needs an odd count of each"
    }
    set shape [lsort -unique [lmap row $rows {llength $row}]]
    if {[llength $rows] != [llength $slews] || $shape != [llength $loads]} {
        error "$where has values in [llength $rows] rows of [join $shape { or }] where its indices give [llength $slews] of [llength $loads], so its middle entry is missing"
    }
    set slew_index [expr {[llength $slews] / 2}]
    set load_index [expr {[llength $loads] / 2}]
    return [list [lindex $slews $slew_index] [lindex $loads $load_index] \
        [lindex $rows $slew_index $load_index]]
}

# A cell's output pin and the inputs that its function names.
proc virtual::pins {cell} {
    set outputs {}
    set inputs {}
    foreach pin [liberty::children $cell pin] {
        set direction [liberty::attribute $pin direction]
        if {$direction eq "output"} {
            lappend outputs $pin
        } elseif {$direction eq "input"} {
            lappend inputs [name $pin]
        }
    }
    if {[llength $outputs] != 1} {
        error "[name $cell] has [llength $outputs] output pins; one is expected"
    }
    set output [lindex $outputs 0]
    set function [liberty::attribute $output function]
    set used [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]]
    foreach input $used {
        if {$input ni $inputs} {
            error "[name $cell]: the function '$function' names $input, which is no input pin"
        }
    }
    if {![llength $used]} {
        error "[name $cell]: the function '$function' names no input"
    }
    return [list [name $output] $used]
}

# The delay d of a cell: the mean of cell_rise and cell_fall at the middle
# slew and load, averaged over the inputs of its function, so over every arc
# but SLEEP's. Returns {d slew load}.
proc virtual::delay {cell} {
    lassign [pins $cell] output inputs
    set sum 0.0
    set point {}
    foreach input $inputs {
        foreach type {cell_rise cell_fall} {
            lassign [middle $cell $type $input $output] slew load value
            if {$point eq ""} {
                set point [list $slew $load]
            } elseif {$point ne [list $slew $load]} {
                error "[name $cell]: the $type table from $input to $output has its middle at slew $slew and load $load, another at {$point}"
            }
            set sum [expr {$sum + $value}]
        }
    }
    return [list [expr {$sum / (2 * [llength $inputs])}] {*}$point]
}

proc virtual::area {physical d0 dn} {
    foreach value [list $physical $d0 $dn] {
        if {![string is double -strict $value] || $value <= 0} {
            error "virtual area: '$value' is no positive number"
        }
    }
    return [expr {$physical * $d0 / $dn}]
}

# Each cell's figures: name -> {area A, delay d, s0 d0, virtual area}.
proc virtual::cells {library} {
    set cells [liberty::children $library cell]
    if {![llength $cells]} {
        error "the library holds no cell"
    }
    set found [dict create]
    foreach cell $cells {
        set name [name $cell]
        if {![regexp {^(.+)_s([0-9]+)$} $name -> function configuration]} {
            # A tie cell has no configuration and no delay, and keeps its area.
            set timed [concat {*}[lmap pin [liberty::children $cell pin] {liberty::children $pin timing}]]
            if {[llength $timed]} {
                error "the cell $name is not named FUNCTION_sN and has timing arcs"
            }
            foreach pin [liberty::children $cell pin] {
                if {[liberty::has $pin function] && [liberty::attribute $pin function] ni {0 1}} {
                    error "the cell $name is not named FUNCTION_sN and is no tie cell"
                }
            }
            set area [liberty::attribute $cell area]
            dict set found $name [dict create configuration none area $area virtual $area]
            continue
        }
        lassign [delay $cell] d slew load
        dict set found $name [dict create function $function configuration $configuration \
            area [liberty::attribute $cell area] delay $d slew $slew load $load]
    }
    dict for {name figures} $found {
        if {[dict get $figures configuration] eq "none"} {
            continue
        }
        set sibling [dict get $figures function]_s0
        if {![dict exists $found $sibling]} {
            error "$name has no S0 sibling $sibling"
        }
        set s0 [dict get $found $sibling]
        foreach key {slew load} {
            if {[dict get $s0 $key] != [dict get $figures $key]} {
                error "$name has its middle $key at [dict get $figures $key], $sibling at [dict get $s0 $key]"
            }
        }
        set d0 [dict get $s0 delay]
        dict set found $name s0 $d0
        if {[dict get $figures configuration] == 0} {
            dict set found $name virtual [dict get $figures area]
        } else {
            dict set found $name virtual [area [dict get $figures area] $d0 [dict get $figures delay]]
        }
    }
    return $found
}

proc virtual::number {value} {
    variable digits
    return [format %.${digits}g $value]
}

# The input text with a first line, the library renamed and each cell's area
# line changed. Lines are followed by brace depth, which holds for the files
# that char/liberty.tcl writes: no braces in comments or strings.
proc virtual::text {text input cells} {
    set lines [split $text \n]
    set output [list "/* Generated by char/virtual.tcl from $input; the areas are virtual (A x d0 / dn), for synthesis only; do not edit. */"]
    set depth 0
    set cell ""
    set renamed 0
    set changed {}
    foreach line $lines {
        if {$depth == 0 && [regexp {^(\s*library\s*\(\s*"?)([^")\s]+)("?\s*\).*)$} $line -> head library tail]} {
            set line $head${library}_virtual$tail
            incr renamed
        } elseif {$depth == 1} {
            regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell
        } elseif {$depth == 2 && $cell ne "" && [regexp {^(\s*area\s*:\s*)([^;\s]+)(\s*;\s*)$} $line -> head value tail]} {
            if {![dict exists $cells $cell]} {
                error "the cell $cell is not in the parsed library"
            }
            if {$cell in $changed} {
                error "the cell $cell has two area lines"
            }
            if {[dict get $cells $cell configuration] ni {0 none}} {
                set line $head[number [dict get $cells $cell virtual]]$tail
            }
            lappend changed $cell
        }
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {$depth < 2} {
            set cell ""
        }
        lappend output $line
    }
    if {$renamed != 1} {
        error "$renamed library lines where one is expected"
    }
    foreach name [dict keys $cells] {
        if {$name ni $changed} {
            error "the area of $name is not on a line of its own"
        }
    }
    return [join $output \n]
}

# Reads INPUT, writes OUTPUT, and reads OUTPUT back to check its areas.
proc virtual::write {input output} {
    set library [liberty::read $input]
    if {[catch {cells $library} cells]} {
        error "$input: $cells"
    }
    set file [open $input]
    set text [read $file]
    close $file
    set result [text $text $input $cells]
    file mkdir [file dirname $output]
    set file [open $output w]
    puts -nonewline $file $result
    close $file
    set written [liberty::read $output]
    foreach cell [liberty::children $written cell] {
        set name [name $cell]
        set expected [dict get $cells $name virtual]
        set area [liberty::attribute $cell area]
        if {abs($area - $expected) > 1e-5 * $expected} {
            error "$output gives $name the area $area where $expected was meant"
        }
    }
    return $cells
}

if {[info exists argv0] && [file tail $argv0] eq "virtual.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/virtual.tcl INPUT OUTPUT"
        exit 2
    }
    lassign $argv input output
    if {[catch {virtual::write $input $output} message]} {
        file delete $output
        puts stderr "virtual: $message"
        exit 1
    }
}
