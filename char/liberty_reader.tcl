# A Liberty reader for our own files and for single cells of the kit's.
# A group is a dict: type, arguments, attributes (a list of name and value
# pairs in file order) and groups (its subgroups in file order).

namespace eval liberty {}

proc liberty::read {path} {
    if {![file readable $path]} {
        error "liberty: no file $path"
    }
    set file [open $path]
    set text [::read $file]
    close $file
    set groups [parse $text $path]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"} {
        error "liberty: $path holds no single library group"
    }
    return [lindex $groups 0]
}

# The text of one cell group of a large library, found without parsing the
# rest, then parsed.
proc liberty::read_cell {path cell} {
    if {![file readable $path]} {
        error "liberty: no file $path"
    }
    set file [open $path]
    set text [::read $file]
    close $file
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        set start [string first "cell(\"$cell\")" $text]
    }
    if {$start < 0} {
        error "liberty: no cell $cell in $path"
    }
    set open [string first "\{" $text $start]
    set depth 0
    set length [string length $text]
    for {set index $open} {$index < $length} {incr index} {
        set character [string index $text $index]
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                break
            }
        }
    }
    if {$depth != 0} {
        error "liberty: the cell $cell in $path does not end"
    }
    set groups [parse [string range $text $start $index] "$path, cell $cell"]
    return [lindex $groups 0]
}

proc liberty::tokens {text where} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set pattern {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+|\S}
    set tokens [regexp -all -inline $pattern $text]
    foreach token $tokens {
        if {[string index $token 0] eq "\"" && [string index $token end] ne "\"" || $token eq "\""} {
            error "liberty: $where: a string does not end"
        }
    }
    return $tokens
}

proc liberty::parse {text where} {
    set tokens [tokens $text $where]
    set position 0
    set groups {}
    while {$position < [llength $tokens]} {
        lassign [statement $tokens $position $where] kind item position
        if {$kind ne "group"} {
            error "liberty: $where: '[lindex $item 0]' stands outside any group"
        }
        lappend groups $item
    }
    return $groups
}

proc liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# One attribute or group from POSITION: {kind item next-position}.
proc liberty::statement {tokens position where} {
    set name [lindex $tokens $position]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        error "liberty: $where: '$name' where a name belongs (token $position)"
    }
    incr position
    set next [lindex $tokens $position]
    if {$next eq ":"} {
        incr position
        set value {}
        while {[lindex $tokens $position] ni {; "" \}}} {
            lappend value [unquote [lindex $tokens $position]]
            incr position
        }
        if {[lindex $tokens $position] eq ";"} {
            incr position
        }
        if {![llength $value]} {
            error "liberty: $where: the attribute $name has no value"
        }
        return [list simple [list $name [join $value " "]] $position]
    }
    if {$next ne "("} {
        error "liberty: $where: '$next' after $name, where ':' or '(' belongs"
    }
    incr position
    set arguments {}
    while {[lindex $tokens $position] ne ")"} {
        set token [lindex $tokens $position]
        if {$token eq ""} {
            error "liberty: $where: the arguments of $name do not end"
        }
        if {$token ne ","} {
            lappend arguments [unquote $token]
        }
        incr position
    }
    incr position
    if {[lindex $tokens $position] eq "\{"} {
        incr position
        set group [dict create type $name arguments $arguments attributes {} groups {}]
        while {[lindex $tokens $position] ne "\}"} {
            if {$position >= [llength $tokens]} {
                error "liberty: $where: the group $name ([join $arguments {, }]) does not end"
            }
            lassign [statement $tokens $position $where] kind item position
            if {$kind eq "group"} {
                dict lappend group groups $item
            } else {
                dict lappend group attributes {*}$item
            }
        }
        incr position
        if {[lindex $tokens $position] eq ";"} {
            incr position
        }
        return [list group $group $position]
    }
    if {[lindex $tokens $position] eq ";"} {
        incr position
    }
    return [list complex [list $name $arguments] $position]
}

# The value of a simple attribute, or of a complex one as its argument list.
proc liberty::attribute {group name} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return $value
        }
    }
    error "liberty: [dict get $group type] ([join [dict get $group arguments] {, }]) has no $name"
}

proc liberty::has {group name} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return 1
        }
    }
    return 0
}

# Subgroups of a type, optionally with a given first argument.
proc liberty::children {group type args} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] ne $type} {
            continue
        }
        if {[llength $args] && [lindex [dict get $child arguments] 0] ne [lindex $args 0]} {
            continue
        }
        lappend found $child
    }
    return $found
}

proc liberty::child {group type args} {
    set found [children $group $type {*}$args]
    if {[llength $found] != 1} {
        error "liberty: [dict get $group type] ([join [dict get $group arguments] {, }]) has [llength $found] $type [join $args] groups; one is expected"
    }
    return [lindex $found 0]
}

# Numbers of an index or values attribute: one list, or a list of rows.
proc liberty::numbers {arguments} {
    set rows {}
    foreach argument $arguments {
        set row {}
        foreach item [split $argument ,] {
            set item [string trim $item]
            if {![string is double -strict $item]} {
                error "liberty: '$item' is no number"
            }
            lappend row $item
        }
        lappend rows $row
    }
    return $rows
}

# The timing table of TYPE (cell_rise, rise_transition, ...) of the arc from
# RELATED to PIN: {index_1 index_2 values}, values as a list of rows.
proc liberty::table {cell pin related type} {
    set pin_group [child $cell pin $pin]
    foreach timing [children $pin_group timing] {
        if {[attribute $timing related_pin] ne $related} {
            continue
        }
        foreach table [children $timing $type] {
            set index_1 [lindex [numbers [attribute $table index_1]] 0]
            set index_2 [lindex [numbers [attribute $table index_2]] 0]
            set values [numbers [attribute $table values]]
            return [list $index_1 $index_2 $values]
        }
    }
    error "liberty: cell [lindex [dict get $cell arguments] 0] has no $type table from $related to $pin"
}
