# Cell descriptions and the check that the assembly runs before it draws.
# A row lists diffusion nets and gates in turn: {net gate net gate net}.

source [file join [file dirname [file normalize [info script]]] .. char logic.tcl]

namespace eval describe {
    variable cells {}
    variable kinds {}
    variable keys {function inputs twin pmos nmos rows}
    variable optional_keys {pitches}
    variable tie_keys {output twin pmos nmos}
    variable device_keys {d g s w}
}

proc cell {name body} {
    describe::add $name $body
}

proc tie {name body} {
    describe::add_tie $name $body
}

proc describe::fail {name args} {
    error "cell $name: [join $args {, }]"
}

proc describe::keys {name body keys {optional {}}} {
    if {[catch {dict size $body}]} {
        fail $name "the description is not a list of keys and values"
    }
    foreach key [dict keys $body] {
        if {$key ni $keys && $key ni $optional} {
            fail $name "unknown key '$key'; the keys are [join [concat $keys $optional] {, }]"
        }
    }
    foreach key $keys {
        if {![dict exists $body $key]} {
            fail $name "the key '$key' is missing"
        }
    }
}

proc describe::add {name body} {
    variable cells
    variable kinds
    variable keys
    variable optional_keys
    describe::keys $name $body $keys $optional_keys
    dict set cells $name $body
    dict set kinds $name gate
}

# A tie cell: one nMOS holds the output at VGND, and one pMOS, whose gate
# is the output, holds the nMOS gate at VPWR.
proc describe::add_tie {name body} {
    variable cells
    variable kinds
    variable tie_keys
    describe::keys $name $body $tie_keys
    set output [dict get $body output]
    if {$output in {VPWR VGND}} {
        fail $name "the output is the rail $output"
    }
    foreach kind {pmos nmos} rail {VPWR VGND} {
        set devices [devices $name $kind $body]
        if {[dict size $devices] != 1} {
            fail $name "a tie cell has one $kind device, not [dict size $devices]"
        }
        dict set terminals $kind [lindex [dict values $devices] 0]
        if {[dict get $terminals $kind s] ne $rail} {
            fail $name "the $kind device's source is [dict get $terminals $kind s], not $rail"
        }
    }
    set high [dict get $terminals pmos d]
    if {$high in [list $output VPWR VGND]} {
        fail $name "the pmos drain must be an inner net, not $high"
    }
    if {[dict get $terminals pmos g] ne $output || [dict get $terminals nmos d] ne $output} {
        fail $name "the output $output must be the pmos gate and the nmos drain"
    }
    if {[dict get $terminals nmos g] ne $high} {
        fail $name "the nmos gate must be $high, the pmos drain, so that no gate is tied to a rail"
    }
    dict set cells $name $body
    dict set kinds $name tie
}

# Returns {name body kind}, kind gate or tie.
proc describe::load {path} {
    variable cells
    variable kinds
    set cells {}
    set kinds {}
    if {![file readable $path]} {
        error "describe: no description at $path"
    }
    if {[catch {source $path} message]} {
        error "describe: $path could not be read: $message"
    }
    if {[dict size $cells] != 1} {
        error "describe: $path holds [dict size $cells] cells; one is expected"
    }
    set name [lindex [dict keys $cells] 0]
    set kind [dict get $kinds $name]
    if {$kind eq "gate"} {
        check $name [dict get $cells $name]
    }
    return [list $name [dict get $cells $name] $kind]
}

# Devices of one kind: {name {d net g net s net w width}}.
proc describe::devices {name kind body} {
    variable device_keys
    set devices [dict get $body $kind]
    if {[catch {dict size $devices}]} {
        fail $name "the $kind devices are not a list of names and terminals"
    }
    dict for {device terminals} $devices {
        if {[catch {dict size $terminals}]} {
            fail $name "device $device is not a list of terminals"
        }
        foreach key $device_keys {
            if {![dict exists $terminals $key]} {
                fail $name "device $device has no '$key'"
            }
        }
        if {![string is double -strict [dict get $terminals w]] || [dict get $terminals w] <= 0} {
            fail $name "device $device has width '[dict get $terminals w]'"
        }
    }
    return $devices
}

proc describe::check {name body} {
    set rows [dict get $body rows]
    if {[catch {dict size $rows}] || [lsort [dict keys $rows]] ne {nmos pmos}} {
        fail $name "rows must give one pmos and one nmos row"
    }
    set orders {}
    foreach kind {pmos nmos} {
        set devices [devices $name $kind $body]
        set row [dict get $rows $kind]
        set length [llength $row]
        if {$length < 3 || $length % 2 == 0} {
            fail $name "row $kind" "it must alternate nets and gates and begin and end with a net"
        }
        set nets {}
        dict for {device terminals} $devices {
            lappend nets [dict get $terminals d] [dict get $terminals s]
        }

        # Each net column is a terminal of some device
        for {set column 0} {$column < $length} {incr column 2} {
            set net [lindex $row $column]
            if {$net ni $nets} {
                fail $name "row $kind" "column [expr {$column + 1}]" "no device has the net $net"
            }
        }

        # Each gate column matches one device
        set placed {}
        set gates {}
        for {set column 1} {$column < $length} {incr column 2} {
            set gate [lindex $row $column]
            set left [lindex $row [expr {$column - 1}]]
            set right [lindex $row [expr {$column + 1}]]
            set match {}
            dict for {device terminals} $devices {
                if {$device in $placed || [dict get $terminals g] ne $gate} {
                    continue
                }
                set ends [lsort [list [dict get $terminals d] [dict get $terminals s]]]
                if {$ends eq [lsort [list $left $right]]} {
                    set match $device
                    break
                }
            }
            if {$match eq {}} {
                fail $name "row $kind" "column [expr {$column + 1}]" \
                    "no device has gate $gate between $left and $right"
            }
            lappend placed $match
            lappend gates $gate
        }
        dict for {device terminals} $devices {
            if {$device ni $placed} {
                fail $name "row $kind" "no column" \
                    "device $device (gate [dict get $terminals g]) stands in no column"
            }
        }

        dict set orders $kind $gates
    }

    # One poly line per input crosses both rows
    set upper [dict get $orders pmos]
    set lower [dict get $orders nmos]
    if {[llength $upper] != [llength $lower]} {
        fail $name "row nmos" "the pmos row has [llength $upper] gates and the nmos row [llength $lower]"
    }
    set column 2
    foreach up $upper down $lower {
        if {$up ne $down} {
            fail $name "row nmos" "column $column" \
                "gate $down under gate $up of the pmos row; the gate order must match"
        }
        incr column 2
    }
    foreach input [dict get $body inputs] {
        if {$input ni $upper} {
            fail $name "input $input drives no gate"
        }
    }
    if {[dict exists $body pitches]} {
        set pitches [dict get $body pitches]
        if {[llength $pitches] != [llength $upper]} {
            fail $name "pitches gives [llength $pitches] pitches for [llength $upper] gates"
        }
        foreach pitch $pitches {
            if {![string is double -strict $pitch] || $pitch <= 0} {
                fail $name "the pitch '$pitch' is not a length"
            }
        }
    }
    networks $name $body
    return $body
}

# Nets joined through the devices of one kind that conduct in a state:
# nMOS whose gate is high, pMOS whose gate is low.
proc describe::conducts {devices on state from to} {
    set reached [list $from]
    set grown 1
    while {$grown} {
        set grown 0
        dict for {device terminals} $devices {
            if {[dict get $state [dict get $terminals g]] != $on} {
                continue
            }
            set ends [list [dict get $terminals d] [dict get $terminals s]]
            foreach {here there} [concat $ends [lreverse $ends]] {
                if {$here in $reached && $there ni $reached} {
                    lappend reached $there
                    set grown 1
                }
            }
        }
    }
    return [expr {$to in $reached}]
}

# The pull-up must join VVDD to Y exactly where the function is 1, and
# the pull-down Y to VGND exactly where it is 0.
proc describe::networks {name body} {
    set function [dict get $body function]
    set inputs [dict get $body inputs]
    foreach kind {pmos nmos} other_rail {VGND VVDD} {
        dict for {device terminals} [dict get $body $kind] {
            if {[dict get $terminals g] ni $inputs} {
                fail $name "device $device has gate [dict get $terminals g], which is no input"
            }
            if {$other_rail in [list [dict get $terminals d] [dict get $terminals s]]} {
                fail $name "the $kind device $device reaches $other_rail, the other network's rail"
            }
        }
    }
    foreach state [logic::states $inputs] {
        if {[catch {logic::value $function $state} value]} {
            fail $name $value
        }
        set up [conducts [dict get $body pmos] 0 $state VVDD Y]
        set down [conducts [dict get $body nmos] 1 $state Y VGND]
        set where [join [lmap {pin level} $state {string cat $pin=$level}] { }]
        if {$up != $value} {
            fail $name "with $where the pmos devices [expr {$up ? {join} : {do not join}}] VVDD to Y, but the function is $value"
        }
        if {$down == $value} {
            fail $name "with $where the nmos devices [expr {$down ? {join} : {do not join}}] Y to VGND, but the function is $value"
        }
    }
}
