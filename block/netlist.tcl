# A reader of structural Verilog netlists: modules of ports, wires, cell
# instances connected by name, and assign statements between single bits.
# Anything else is refused with the file and line, so a check never reads a
# netlist it only half understood.

namespace eval netlist {
    variable outputs {X Y Q Q_N Z SUM COUT COUT_N GCLK LO HI}
}

# The pins that drive their net. Every output pin of sky130_fd_sc_hd and of
# our cells has one of these names and no input or inout pin has, which a
# test checks against the platform LEF and ours.
proc netlist::is_output {pin} {
    variable outputs
    return [expr {$pin in $outputs}]
}

# What a cell is to the sleep check: tie, {pg CONFIGURATION}, unknown (a pg
# cell without a configuration), buffer and inverter (input A),
# {isolation SLEEP_PIN} for the hd input isolation cells, diode for the
# antenna diodes, or other.
proc netlist::cell_kind {cell} {
    if {[regexp {^pg_sleeptie_\w+$} $cell]} {
        return tie
    }
    if {[regexp {^pg_\w+_(s[012])$} $cell -> configuration]} {
        return [list pg $configuration]
    }
    if {[string match pg_* $cell]} {
        return unknown
    }
    if {[regexp {^sky130_fd_sc_hd__(buf|bufbuf|clkbuf|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\ds)_\d+$} $cell]} {
        return buffer
    }
    if {[regexp {^sky130_fd_sc_hd__(inv|clkinv|clkinvlp|bufinv)_\d+$} $cell]} {
        return inverter
    }
    if {[regexp {^sky130_fd_sc_hd__lpflow_inputiso[01]p_\d+$} $cell]} {
        return {isolation SLEEP}
    }
    if {[regexp {^sky130_fd_sc_hd__lpflow_inputiso[01]n_\d+$} $cell]} {
        return {isolation SLEEP_B}
    }
    if {[regexp {^sky130_fd_sc_hd__diode_\d+$} $cell]} {
        return diode
    }
    return other
}

# A dict from module name to module. A module is a dict of name, line,
# ports (names in header order), directions and widths (by name; a width is
# {} for a single bit or {msb lsb}), instances (a list of dicts of cell,
# name, line and pins, which maps each connected pin to its net) and
# assigns (a list of {net net line}).
proc netlist::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "netlist: no file $path"
    }
    set file [open $path]
    set text [::read $file]
    close $file
    return [parse $text $path]
}

proc netlist::parse {text path} {
    variable tokens [tokens $text $path]
    variable position 0
    variable source $path
    set modules [dict create]
    while {$position < [llength $tokens]} {
        set line [line]
        set word [next]
        if {$word ne "module"} {
            fail $line "'$word' outside a module"
        }
        set module [module $line]
        set name [dict get $module name]
        if {[dict exists $modules $name]} {
            fail $line "the module $name comes twice"
        }
        dict set modules $name $module
    }
    if {![dict size $modules]} {
        error "netlist: $path holds no module"
    }
    return $modules
}

# Tokens

# Each token is a list of kind (word, escaped, number or mark), text and
# line. Comments, attributes and the directives a netlist writer emits are
# dropped; `ifdef and `ifndef see no macro defined.
proc netlist::tokens {text path} {
    set tokens {}
    set index 0
    set line 1
    set length [string length $text]
    # One entry per open `ifdef: whether the enclosing text is read and
    # whether one of its branches was.
    set conditions {}
    set reading 1
    while {$index < $length} {
        set kind {}
        if {[regexp -start $index {\A\s+} $text match]} {
        } elseif {[regexp -start $index {\A//[^\n]*} $text match]} {
        } elseif {[regexp -start $index {\A(/\*|\(\*)} $text opening]} {
            set closing [expr {$opening eq "/*" ? "*/" : "*)"}]
            set end [string first $closing $text [expr {$index + 2}]]
            if {$end < 0} {
                error "netlist: $path line $line: '$opening' does not end"
            }
            set match [string range $text $index [expr {$end + 1}]]
        } elseif {[regexp -start $index {\A`(ifdef|ifndef|elsif)[ \t]+[A-Za-z_]\w*} $text match directive]
                || [regexp -start $index {\A`(else|endif)\M} $text match directive]} {
            if {$directive eq "endif"} {
                if {![llength $conditions]} {
                    error "netlist: $path line $line: `endif without `ifdef"
                }
                set reading [lindex $conditions end 0]
                set conditions [lrange $conditions 0 end-1]
            } else {
                # No macro is defined.
                set holds [expr {$directive in {ifndef else}}]
                if {$directive in {ifdef ifndef}} {
                    lappend conditions [list $reading 0]
                } elseif {![llength $conditions]} {
                    error "netlist: $path line $line: `$directive without `ifdef"
                }
                lassign [lindex $conditions end] outer taken
                set reading [expr {$outer && !$taken && $holds}]
                lset conditions end [list $outer [expr {$taken || $reading}]]
            }
        } elseif {[regexp -start $index {\A`timescale[ \t]+\d+[ \t]*[munpf]?s[ \t]*/[ \t]*\d+[ \t]*[munpf]?s} $text match]
                || [regexp -start $index {\A`default_nettype[ \t]+\w+} $text match]
                || [regexp -start $index {\A`(celldefine|endcelldefine|resetall)\M} $text match]} {
        } elseif {[regexp -start $index {\A`\w*} $text match]} {
            if {$reading} {
                error "netlist: $path line $line: the directive $match is not read"
            }
        } elseif {[regexp -start $index {\A\\\S+} $text match]} {
            set kind escaped
        } elseif {[regexp -start $index {\A[A-Za-z_][A-Za-z0-9_$]*} $text match]} {
            set kind word
        } elseif {[regexp -start $index {\A(?:[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+)} $text match]} {
            set kind number
        } elseif {[regexp -start $index {\A[()\[\];,.:=#{}]} $text match]} {
            set kind mark
        } else {
            set excerpt [lindex [split [string range $text $index [expr {$index + 30}]] \n] 0]
            error "netlist: $path line $line: cannot read '$excerpt'"
        }
        if {$kind ne "" && $reading} {
            lappend tokens [list $kind $match $line]
        }
        incr line [regexp -all {\n} $match]
        incr index [string length $match]
    }
    if {[llength $conditions]} {
        error "netlist: $path: an `ifdef does not end"
    }
    return $tokens
}

# Token stream

proc netlist::line {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        return end
    }
    return [lindex $tokens $position 2]
}

proc netlist::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position 1]
}

proc netlist::token_kind {} {
    variable tokens
    variable position
    return [lindex $tokens $position 0]
}

proc netlist::next {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        fail end "the file ends inside a module"
    }
    set text [lindex $tokens $position 1]
    incr position
    return $text
}

proc netlist::expect {expected} {
    set line [line]
    set text [next]
    if {$text ne $expected} {
        fail $line "'$expected' expected, '$text' found"
    }
}

proc netlist::fail {line message} {
    variable source
    if {$line eq "end"} {
        error "netlist: $source: $message"
    }
    error "netlist: $source line $line: $message"
}

# A plain or escaped identifier. An escaped name that is a plain identifier
# is the same name, as in Verilog.
proc netlist::name {what} {
    set line [line]
    set kind [token_kind]
    set text [next]
    if {$kind eq "word"} {
        if {$text in [keywords]} {
            fail $line "$what expected, the keyword '$text' found"
        }
        return $text
    }
    if {$kind eq "escaped"} {
        if {[regexp {^\\([A-Za-z_][A-Za-z0-9_$]*)$} $text -> plain] && $plain ni [keywords]} {
            return $plain
        }
        return $text
    }
    fail $line "$what expected, '$text' found"
}

proc netlist::keywords {} {
    return {module endmodule input output inout wire tri supply0 supply1 assign
        reg integer real parameter localparam defparam always initial generate
        endgenerate genvar function endfunction task endtask specify endspecify
        begin end if else case endcase for while wand wor signed}
}

# A range [msb:lsb] of plain numbers.
proc netlist::range {} {
    set line [line]
    expect "\["
    set msb [next]
    expect :
    set lsb [next]
    expect "\]"
    if {![string is digit -strict $msb] || ![string is digit -strict $lsb]} {
        fail $line "the range \[$msb:$lsb\] is not two numbers"
    }
    return [list [scan $msb %d] [scan $lsb %d]]
}

# Modules

proc netlist::module {line} {
    set module [dict create name [name "a module name"] line $line ports {} \
        directions {} widths {} instances {} assigns {}]
    if {[peek] eq "#"} {
        fail [line] "module parameters are not read"
    }
    # Header: names, or ANSI declarations
    if {[peek] eq "("} {
        next
        if {[peek] in {input output inout}} {
            while 1 {
                if {[peek] in {input output inout}} {
                    set direction [next]
                    set width {}
                    if {[peek] eq "wire"} {
                        next
                    }
                    if {[peek] eq "\["} {
                        set width [range]
                    }
                }
                set port [name "a port name"]
                declare module $port $direction $width [line]
                dict lappend module ports $port
                if {[peek] ne ","} {
                    break
                }
                next
            }
        } elseif {[peek] ne ")"} {
            while 1 {
                if {[peek] eq "."} {
                    fail [line] "named port expressions in a module header are not read"
                }
                dict lappend module ports [name "a port name"]
                if {[peek] ne ","} {
                    break
                }
                next
            }
        }
        expect )
    }
    expect ";"
    # Items
    while 1 {
        set line [line]
        if {$line eq "end"} {
            fail end "the file ends inside the module [dict get $module name]"
        }
        set word [peek]
        if {[token_kind] eq "word" && $word eq "endmodule"} {
            next
            break
        }
        if {[token_kind] eq "word" && $word in {input output inout}} {
            next
            declarations module $word $line
        } elseif {[token_kind] eq "word" && $word in {wire tri supply0 supply1}} {
            next
            declarations module $word $line
        } elseif {[token_kind] eq "word" && $word eq "assign"} {
            next
            while 1 {
                set assignment [list [reference "a net"]]
                expect =
                lappend assignment [reference "a net or constant"] $line
                if {[lindex $assignment 0] eq "" || [lindex $assignment 1] eq ""} {
                    fail $line "an assign without two sides"
                }
                dict lappend module assigns $assignment
                if {[peek] ne ","} {
                    break
                }
                next
            }
            expect ";"
        } elseif {[token_kind] eq "word" && $word in [keywords]} {
            fail $line "'$word' has no place in a structural netlist"
        } elseif {[token_kind] in {word escaped}} {
            instances module $line
        } else {
            fail $line "'$word' begins no declaration or instance"
        }
    }
    check module
    return $module
}

# Direction or wire declarations up to the semicolon.
proc netlist::declarations {variable kind line} {
    upvar 1 $variable module
    set width {}
    if {$kind ne "wire" && [peek] eq "wire"} {
        next
    }
    if {[peek] eq "\["} {
        set width [range]
    }
    while 1 {
        set name [name "a net name"]
        if {[peek] eq "="} {
            fail [line] "a declaration with an assignment is not read"
        }
        declare module $name $kind $width $line
        if {$kind in {supply0 supply1}} {
            if {$width ne {}} {
                fail $line "the supply net $name has several bits"
            }
            dict lappend module assigns [list $name [expr {$kind eq "supply0" ? "1'b0" : "1'b1"}] $line]
        }
        if {[peek] ne ","} {
            break
        }
        next
    }
    expect ";"
}

proc netlist::declare {variable name kind width line} {
    upvar 1 $variable module
    if {[dict exists $module widths $name] && [dict get $module widths $name] ne $width} {
        fail $line "$name is declared with two widths"
    }
    dict set module widths $name $width
    if {$kind in {input output inout}} {
        if {[dict exists $module directions $name]} {
            fail $line "the direction of $name is declared twice"
        }
        dict set module directions $name $kind
    }
}

# One instance statement: a cell, then instances connected by pin name.
proc netlist::instances {variable line} {
    upvar 1 $variable module
    set cell [name "a cell name"]
    if {[peek] eq "#"} {
        fail [line] "instance parameters are not read"
    }
    while 1 {
        set line [line]
        set name [name "an instance name"]
        if {[peek] eq "\["} {
            fail [line] "instance arrays are not read"
        }
        expect (
        set pins [dict create]
        if {[peek] ne ")"} {
            while 1 {
                if {[peek] ne "."} {
                    fail [line] "$name connects its pins by position"
                }
                next
                set pin [name "a pin name"]
                expect (
                set net ""
                if {[peek] ne ")"} {
                    set net [reference "a net"]
                }
                expect )
                if {[dict exists $pins $pin]} {
                    fail $line "$name connects the pin $pin twice"
                }
                if {$net ne ""} {
                    dict set pins $pin $net
                }
                if {[peek] ne ","} {
                    break
                }
                next
            }
        }
        expect )
        dict lappend module instances [dict create cell $cell name $name line $line pins $pins]
        if {[peek] ne ","} {
            break
        }
        next
    }
    expect ";"
}

# A single bit: a net, a bit of a vector or a one-bit constant. A bit of an
# escaped vector keeps a space before the bracket, so it stays apart from
# an escaped name that ends in a bracket.
proc netlist::reference {what} {
    set line [line]
    if {[peek] eq "\{"} {
        fail $line "a concatenation is not read where $what is expected"
    }
    if {[token_kind] eq "number"} {
        set text [string tolower [next]]
        if {![regexp {^1'[bh]([01xz])$} $text -> bit]} {
            fail $line "the constant $text is not one bit"
        }
        return "1'b$bit"
    }
    set name [name $what]
    if {[peek] ne "\["} {
        return $name
    }
    next
    set index [next]
    if {[peek] eq ":"} {
        fail $line "the part $name\[$index:...\] is not one bit"
    }
    expect "\]"
    if {![string is digit -strict $index]} {
        fail $line "the bit $name\[$index\] has no number"
    }
    set index [scan $index %d]
    if {[string index $name 0] eq "\\"} {
        return "$name \[$index\]"
    }
    return "$name\[$index\]"
}

# The name and bit index of a reference; the index is {} for a whole net.
proc netlist::split_reference {reference} {
    if {[regexp {^(\\\S+) \[(\d+)\]$} $reference -> base index]} {
        return [list $base $index]
    }
    if {[string index $reference 0] ne "\\" && [regexp {^([^\[]+)\[(\d+)\]$} $reference -> base index]} {
        return [list $base $index]
    }
    return [list $reference {}]
}

# Every port is declared, and every reference is one bit of its net.
proc netlist::check {variable} {
    upvar 1 $variable module
    set line [dict get $module line]
    set name [dict get $module name]
    foreach port [dict get $module ports] {
        if {![dict exists $module directions $port]} {
            fail $line "$name: the port $port has no direction"
        }
    }
    foreach port [dict keys [dict get $module directions]] {
        if {$port ni [dict get $module ports]} {
            fail $line "$name: $port has a direction but is no port"
        }
    }
    foreach instance [dict get $module instances] {
        dict for {pin net} [dict get $instance pins] {
            bit module $net [dict get $instance line] "[dict get $instance name]/$pin"
        }
    }
    foreach assignment [dict get $module assigns] {
        lassign $assignment target value line
        bit module $target $line "an assign"
        bit module $value $line "an assign"
    }
}

proc netlist::bit {variable reference line user} {
    upvar 1 $variable module
    if {[string match "1'b?" $reference]} {
        return
    }
    lassign [split_reference $reference] base index
    set declared [dict exists $module widths $base]
    set width [expr {$declared ? [dict get $module widths $base] : {}}]
    if {$index eq "" && $width ne ""} {
        fail $line "$user takes the whole vector $base"
    }
    if {$index ne "" && !$declared} {
        fail $line "$user takes a bit of $base, which is not declared"
    }
    if {$index ne "" && $width eq ""} {
        fail $line "$user takes a bit of $base, which is one bit wide"
    }
    if {$index ne ""} {
        lassign $width msb lsb
        if {$index > max($msb, $lsb) || $index < min($msb, $lsb)} {
            fail $line "$user takes bit $index of $base\[$msb:$lsb\]"
        }
    }
}

# Each bit of each port of MODULE mapped to its direction.
proc netlist::port_bits {module} {
    set bits [dict create]
    foreach port [dict get $module ports] {
        set direction [dict get $module directions $port]
        set width [dict get $module widths $port]
        if {$width eq ""} {
            dict set bits $port $direction
            continue
        }
        lassign $width msb lsb
        set step [expr {$msb >= $lsb ? -1 : 1}]
        for {set index $msb} {1} {incr index $step} {
            if {[string index $port 0] eq "\\"} {
                dict set bits "$port \[$index\]" $direction
            } else {
                dict set bits "$port\[$index\]" $direction
            }
            if {$index == $lsb} {
                break
            }
        }
    }
    return $bits
}

# Connectivity

# The nets of a flat MODULE, joined through its assign statements, as a
# dict of instances (each instance by name), pins ({instance pin} on each
# net), ports ({bit direction} on each net), and the constants and names
# written on each net. Each net is keyed by its root, which netlist::root
# gives for any name of it, and the joins are kept under parent.
proc netlist::connect {module} {
    set parent [dict create]
    foreach assignment [dict get $module assigns] {
        set first [find $parent [lindex $assignment 0]]
        set second [find $parent [lindex $assignment 1]]
        if {$first ne $second} {
            dict set parent $first $second
        }
    }
    set instances [dict create]
    set pins [dict create]
    set written {}
    foreach instance [dict get $module instances] {
        set name [dict get $instance name]
        if {[dict exists $instances $name]} {
            error "the instance name $name comes twice"
        }
        dict set instances $name $instance
        dict for {pin net} [dict get $instance pins] {
            dict lappend pins [find $parent $net] [list $name $pin]
            lappend written $net
        }
    }
    set ports [dict create]
    dict for {bit direction} [port_bits $module] {
        dict lappend ports [find $parent $bit] [list $bit $direction]
    }
    foreach assignment [dict get $module assigns] {
        lappend written {*}[lrange $assignment 0 1]
    }
    set constants [dict create]
    set names [dict create]
    foreach net $written {
        if {[string match "1'b?" $net]} {
            dict lappend constants [find $parent $net] $net
        } else {
            dict lappend names [find $parent $net] $net
        }
    }
    return [dict create parent $parent instances $instances pins $pins ports $ports \
        constants $constants names $names]
}

proc netlist::root {connection net} {
    return [find [dict get $connection parent] $net]
}

proc netlist::find {parent net} {
    while {[dict exists $parent $net]} {
        set net [dict get $parent $net]
    }
    return $net
}

# The pins, ports or constants (PART) on NET, or none.
proc netlist::members {connection part net} {
    if {[dict exists $connection $part $net]} {
        return [dict get $connection $part $net]
    }
    return {}
}

# What drives NET: {pin NAME PIN}, {port BIT} for an input or inout port,
# and {constant VALUE}, each that is there.
proc netlist::drivers {connection net} {
    set drivers {}
    foreach member [members $connection pins $net] {
        if {[is_output [lindex $member 1]]} {
            lappend drivers [list pin {*}$member]
        }
    }
    foreach member [members $connection ports $net] {
        if {[lindex $member 1] ne "output"} {
            lappend drivers [list port [lindex $member 0]]
        }
    }
    foreach value [lsort -unique [members $connection constants $net]] {
        lappend drivers [list constant $value]
    }
    return $drivers
}

# The root of the net on PIN of instance NAME, or {} where it is open.
proc netlist::pin_net {connection name pin} {
    set pins [dict get $connection instances $name pins]
    if {![dict exists $pins $pin]} {
        return {}
    }
    return [root $connection [dict get $pins $pin]]
}

proc netlist::count {number noun} {
    return "$number $noun[expr {$number == 1 ? {} : {s}}]"
}
