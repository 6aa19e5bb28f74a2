# The part of TOML that signoff/vuvia.toml and its limits file use: tables,
# arrays of tables, and keys whose values are strings, numbers, booleans or
# arrays of these. Anything else is refused with the file and line.

namespace eval toml {}

# A dict: each table name maps to a dict of keys, each array of tables to a
# list of such dicts. Top-level keys sit under the name "".
proc toml::read {path} {
    if {![file readable $path]} {
        error "toml: no file $path"
    }
    set file [open $path]
    set text [::read $file]
    close $file
    return [parse $text $path]
}

proc toml::parse {text path} {
    set document [dict create {} {}]
    set table {}
    set array 0
    set lines [split $text \n]
    set number 0
    while {$number < [llength $lines]} {
        set line [lindex $lines $number]
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]} {
            set table $name
            set array 1
            if {![dict exists $document $name]} {
                dict set document $name {}
            }
            set entries [dict get $document $name]
            lappend entries {}
            dict set document $name $entries
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
            if {[dict exists $document $name]} {
                error "toml: $path line $number: the table \[$name\] comes twice"
            }
            set table $name
            set array 0
            dict set document $name {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key value]} {
            error "toml: $path line $number: '$line' is no key, table or comment"
        }
        # An array may run over several lines.
        while {[string index $value 0] eq "\[" && ![balanced $value]} {
            if {$number >= [llength $lines]} {
                error "toml: $path line $number: the array of '$key' does not end"
            }
            append value " " [string trim [strip_comment [lindex $lines $number]]]
            incr number
        }
        set parsed [value $value "$path line $number"]
        if {$array} {
            set entries [dict get $document $table]
            set last [lindex $entries end]
            if {[dict exists $last $key]} {
                error "toml: $path line $number: '$key' comes twice in \[\[$table\]\]"
            }
            dict set last $key $parsed
            lset entries end $last
            dict set document $table $entries
        } else {
            if {[dict exists $document $table $key]} {
                error "toml: $path line $number: '$key' comes twice in \[$table\]"
            }
            dict set document $table $key $parsed
        }
    }
    return $document
}

# The line up to a # that lies outside a string.
proc toml::strip_comment {line} {
    set quoted 0
    set escaped 0
    set index 0
    foreach character [split $line ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$character eq "\\" && $quoted} {
            set escaped 1
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$character eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

proc toml::balanced {text} {
    set depth 0
    set quoted 0
    set escaped 0
    foreach character [split $text ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$character eq "\\" && $quoted} {
            set escaped 1
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character eq "\["} {
            incr depth
        } elseif {!$quoted && $character eq "\]"} {
            incr depth -1
        }
    }
    return [expr {$depth == 0 && !$quoted}]
}

proc toml::value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {$text eq "true" || $text eq "false"} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text] && ![regexp -nocase {^[+-]?(inf|nan)} $text]} {
        return $text
    }
    if {[string index $text 0] eq "\[" && [string index $text end] eq "\]"} {
        set items {}
        set body [string trim [string range $text 1 end-1]]
        while {$body ne ""} {
            if {[regexp {^("(?:[^"\\]|\\.)*"|[^,\[\]"]+)\s*(?:,\s*(.*))?$} $body -> item rest]} {
                lappend items [value $item $where]
                set body [string trim $rest]
            } else {
                error "toml: $where: cannot read the array '$text'"
            }
        }
        return $items
    }
    error "toml: $where: cannot read the value '$text'"
}
