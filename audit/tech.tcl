# The kit's Magic tech file, read as text, and the derived tech file that
# both audits load: the kit's file with one more CIF output style and one
# more DRC style, both named vuvia.

namespace eval tech {
    # The cut layers of the audit and the layers of the kit's GDS style
    # whose operations make them, so that the audit sees the cuts that
    # Magic writes.
    variable cuts {
        licon CONT allcont
        mcon  MCON mcon
        via   VIA1 via1
    }
}

proc tech::kit_path {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
}

# Lines of the tech file at PATH, the kit's where PATH is empty.
proc tech::read {path} {
    if {$path eq ""} {
        set path [kit_path]
    }
    if {![file isfile $path]} {
        error "no tech file $path"
    }
    set file [open $path]
    set lines [split [::read $file] \n]
    close $file
    foreach name {tech cifoutput drc} {
        section $lines $name
    }
    return $lines
}

# First and last line of section NAME, the last being its "end".
proc tech::section {lines name} {
    set first [lsearch -regexp $lines "^$name\\s*$"]
    if {$first < 0} {
        error "the tech file has no $name section"
    }
    set last [lsearch -start $first -regexp $lines {^end\s*$}]
    if {$last < 0} {
        error "the tech file's $name section has no end"
    }
    return [list $first $last]
}

# Lines of the CIF output style NAME, without its "style" line.
proc tech::output_style {lines name} {
    lassign [section $lines cifoutput] first last
    set start [lsearch -regexp [lrange $lines $first $last] "^\\s*style\\s+$name\\s*$"]
    if {$start < 0} {
        error "the tech file has no CIF output style $name"
    }
    set style {}
    foreach line [lrange $lines [expr {$first + $start + 1}] [expr {$last - 1}]] {
        if {[regexp {^\s*style\s} $line]} {
            break
        }
        lappend style $line
    }
    return $style
}

# Distances in the kit's GDS style and DRC style are nanometres when the
# first says "scalefactor 10 nanometers" and the second "scalefactor 10".
proc tech::check_units {lines} {
    if {[lsearch -regexp [output_style $lines gdsii] {^\s*scalefactor\s+10\s+nanometers\s*$}] < 0} {
        error "the CIF style gdsii is not in nanometres at scalefactor 10"
    }
    lassign [section $lines drc] first last
    if {[lsearch -regexp [lrange $lines $first $last] {^\s*scalefactor\s+10\s*$}] < 0} {
        error "the drc section is not at scalefactor 10"
    }
}

# Operations of the first layer NAME of CIF style STYLE made from TYPES.
proc tech::layer_operations {lines style name types} {
    set operations {}
    set found 0
    foreach line [output_style $lines $style] {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] in {layer templayer}} {
            if {$found} {
                break
            }
            set found [expr {[lindex $words 1] eq $name && [lindex $words 2] eq $types}]
            continue
        }
        if {$found && [llength $words] && ![string match #* [lindex $words 0]] && [lindex $words 0] ne "calma"} {
            lappend operations [string trim $line]
        }
    }
    if {!$found} {
        error "the CIF style $style has no layer $name of $types"
    }
    if {![llength $operations]} {
        error "the CIF style $style's layer $name of $types has no operations"
    }
    return $operations
}

# The lines of the vuvia CIF style that make the cut layers, after Magic's
# own GDS style.
proc tech::cut_layers {lines} {
    variable cuts
    set text {}
    foreach {cut name types} $cuts {
        lappend text " layer [string toupper $cut] $types"
        foreach operation [layer_operations $lines gdsii $name $types] {
            lappend text "  $operation"
        }
    }
    return $text
}

# The DRC statements of the kit's style that are active in its full
# variant, each a dictionary of its words, its text and the rule names in
# its message.
proc tech::statements {lines} {
    lassign [section $lines drc] first last
    set statements {}
    set variants *
    set text {}
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {$text eq "" && [regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[regexp {^(.*)\\\s*$} $line -> part]} {
            append text "$part "
            continue
        }
        append text $line
        set text [string trim $text]
        set words [regexp -inline -all {\S+} $text]
        switch -- [lindex $words 0] {
            style - scalefactor - cifstyle {}
            variants {
                set variants [lindex $words 1]
            }
            default {
                if {$variants eq "*" || [string match *(full)* $variants]} {
                    lappend statements [statement $text]
                }
            }
        }
        set text {}
    }
    return $statements
}

proc tech::statement {text} {
    set names {}
    set words {}
    if {[string is list $text]} {
        set words $text
        foreach {- inside} [regexp -inline -all {\(([^)]*)\)} [lindex $words end]] {
            lappend names {*}[regexp -inline -all {[a-z][a-z0-9/]*\.[0-9]+[a-z]*} $inside]
        }
    }
    return [dict create text $text words $words names $names]
}

# The kit's tech file with the CIF style vuvia (OUTPUT, lines) and the DRC
# style vuvia (RULES, lines) added, written to PATH.
proc tech::write {lines output rules path} {
    lassign [section $lines cifoutput] - output_end
    lassign [section $lines drc] - drc_end
    check_units $lines
    set derived [concat \
        [lrange $lines 0 [expr {$output_end - 1}]] \
        [list "style vuvia" " scalefactor 10 nanometers"] $output \
        [lrange $lines $output_end [expr {$drc_end - 1}]] \
        [list "style vuvia" " scalefactor 10" " cifstyle vuvia"] $rules \
        [lrange $lines $drc_end end]]
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file [join $derived \n]
    close $file
    return $path
}
