# The relaxed table checked with Magic on each layout:
#   tclsh audit/rules.tcl REPORT LAYOUT.mag ...
# It exits 1 when a layout breaks a row, and 2 when it cannot audit.

set here [file dirname [file normalize [info script]]]
source [file join $here tech.tcl]
source [file join $here run.tcl]
source [file join [file dirname $here] rules relaxed.tcl]

namespace eval rules {
    # Each row of rules/relaxed.tcl and the kit rules it changes. A tile row
    # raises the kit's statements of those rules, where they hold the kit's
    # value, to ours. A cif row states the rule again on Magic's CIF layers:
    # as spacing of a cut layer (tech::cuts), or as enclosure of the cuts in
    # the contact types by the enclosing types. Cut spacing and enclosure are
    # cif rows because a contact area always yields the kit's spacing between
    # its own cuts (R5).
    #
    # licon.8a is a tile row because it is directional, and Magic's CIF
    # rules are not. Magic puts a licon cut in its contact area with no
    # border, so the area's check is exact for one cut and stricter for more.
    #
    # A tile row may add a type beside one that its statements name. The
    # kit states poly.7 for pfet_01v8 and not for pfet_01v8_hvt, which our
    # headers are, so poly.7 adds pfethvt beside pfet.
    #
    # difftap.8 is stated again as the enclosure of the pFET diffusion,
    # channels included, by the nwell, because the kit's statement leaves
    # out pfet_01v8_hvt's channel, and our headers are such devices. A cut
    # layer of "-" encloses the types themselves.
    variable map {
        poly.2    {tile poly.2}
        poly.4    {tile poly.4}
        poly.7    {tile poly.7 {pfet pfethvt}}
        poly.8    {tile poly.8}
        licon.2   {cif licon.2 spacing licon}
        licon.5a  {cif licon.5a enclosure licon ndc,pdc alldiff}
        licon.8   {cif licon.8 enclosure licon pc allpoly}
        licon.8a  {tile licon.8a}
        licon.11  {tile licon.11}
        licon.14  {tile licon.14}
        difftap.3 {tile diff/tap.3}
        difftap.8 {cif diff/tap.8 enclosure - *pdiff,allpfets allnwell}
        li.3      {tile li.3}
        ct.2      {cif mcon.2 spacing mcon}
        m1.2      {tile met1.2}
        m1.4      {cif met1.4 enclosure mcon mcon allm1}
        via.2     {cif via.2 spacing via}
        via.4a    {cif via.4a enclosure via via1 allm1}
    }
    # Word of a statement that holds its distance
    variable distance {width 2 spacing 3 surround 3 overhang 3 extend 3}
}

proc rules::nanometres {value} {
    return [expr {round($value * 1000)}]
}

# Rows of TABLE {rule what kit ours ...} each with MAP's entry, in the
# table's order.
proc rules::rows {table map} {
    set rows {}
    foreach {rule what kit ours} $table {
        if {![dict exists $map $rule]} {
            error "row $rule of the relaxed table maps to no kit rule"
        }
        set entry [dict get $map $rule]
        if {[lindex $entry 0] ni {tile cif} || [llength [lindex $entry 1]] == 0} {
            error "row $rule maps to '$entry', not to tile or cif and a kit rule"
        }
        lappend rows [dict create rule $rule what $what kit $kit ours $ours entry $entry]
    }
    foreach rule [dict keys $map] {
        if {[lsearch -exact [lmap {name - - -} $table {set name}] $rule] < 0} {
            error "the map names row $rule, which the relaxed table lacks"
        }
    }
    return $rows
}

# Statements of STATEMENTS that name the kit rule NAME; none is an error.
proc rules::named {statements name row} {
    set found [lmap statement $statements {
        if {$name ni [dict get $statement names]} continue
        set statement
    }]
    if {![llength $found]} {
        error "row $row maps to $name, which the kit's tech file lacks"
    }
    return $found
}

# The statement at our value, with the row before its message and each
# type ADDED beside the type PRESENT of ADDITIONS {present added ...} in its
# lists of types. Returns {text additions-made}, or nothing for a statement
# that does not hold the kit's value.
proc rules::raised {statement row kit ours additions} {
    variable distance
    set words [dict get $statement words]
    set keyword [lindex $words 0]
    if {![dict exists $distance $keyword]} {
        return {}
    }
    set index [dict get $distance $keyword]
    if {[lindex $words $index] ne [nanometres $kit]} {
        return {}
    }
    set words [lreplace $words $index $index [nanometres $ours]]
    set made {}
    for {set position 1} {$position < $index} {incr position} {
        set types [split [lindex $words $position] ,]
        foreach {present added} $additions {
            if {$present in $types && $added ni $types} {
                lappend types $added
                lappend made $present $added
            }
        }
        set words [lreplace $words $position $position [join $types ,]]
    }
    return [list " [join [lrange $words 0 end-1]] \"$row: [lindex $words end]\"" $made]
}

# The CIF output lines and the DRC lines of the style vuvia for ROWS.
proc rules::derive {lines rows} {
    set statements [tech::statements $lines]
    set output [tech::cut_layers $lines]
    set checks {}
    foreach row $rows {
        dict with row {
            lassign $entry kind names check layer inside around
            foreach name $names {
                set found [named $statements $name $rule]
            }
            if {$kind eq "tile"} {
                set additions $check
                set raised 0
                set made {}
                foreach name $names {
                    foreach statement [named $statements $name $rule] {
                        set result [raised $statement $rule $kit $ours $additions]
                        if {[llength $result]} {
                            lappend checks [lindex $result 0]
                            lappend made {*}[lindex $result 1]
                            incr raised
                        }
                    }
                }
                if {!$raised} {
                    error "row $rule: no statement of $names in the kit's tech file holds the kit's $kit um"
                }
                foreach {present added} $additions {
                    if {[lsearch -exact [lmap {a b} $made {list $a $b}] [list $present $added]] < 0} {
                        error "row $rule adds $added beside $present, which none of its statements names"
                    }
                }
                continue
            }
            set message "$rule: $what < $ours um on the $layer cuts ([join $names])"
            if {$layer eq "-"} {
                set message "$rule: $what < $ours um ([join $names])"
            }
            set cut [string toupper $layer]
            switch -- $check {
                spacing {
                    lappend checks " cifspacing $cut $cut [nanometres $ours] touching_ok \"$message\""
                }
                enclosure {
                    set short short_[string map {. _} $rule]
                    if {$layer eq "-"} {
                        lappend output " templayer $short $inside"
                    } else {
                        lappend output " templayer $short $cut" "  and $inside"
                    }
                    lappend output "  grow [nanometres $ours]" "  and-not $around"
                    lappend checks " cifmaxwidth $short 0 bend_illegal \"$message\""
                }
                default {
                    error "row $rule: a cif row checks spacing or enclosure, not '$check'"
                }
            }
        }
    }
    return [list $output $checks]
}

# Violations of the layouts at PATHS, each {row cell message box}, with the
# tech file derived into FOLDER.
proc rules::audit {folder paths {tech {}}} {
    set lines [tech::read $tech]
    set rows [rows $relaxed::table $rules::map]
    lassign [derive $lines $rows] output checks
    file mkdir $folder
    set derived [tech::write $lines $output $checks [file join $folder vuvia_rules.tech]]
    set results [audit::magic $folder $derived check $paths]
    set violations {}
    set checked {}
    foreach result $results {
        switch -- [lindex $result 0] {
            checked {
                lappend checked [lindex $result 1]
            }
            violation {
                lassign $result - cell message
                if {![regexp {^([a-z0-9.]+): } $message -> row]} {
                    error "Magic reported '$message' in $cell, which is no row of the audit"
                }
                lappend violations [list $row $cell $message [lrange $result 3 6]]
            }
            default {
                error "Magic printed 'audit: $result'"
            }
        }
    }
    set names [lmap path $paths {file rootname [file tail $path]}]
    if {$checked ne $names} {
        error "Magic checked {$checked} of {$names}"
    }
    return [list $rows $names [areas $violations]]
}

# Magic reports one violation as several boxes, cut along its tiles, and
# some twice. Boxes of one row and cell that touch become one area.
proc rules::areas {violations} {
    set merged {}
    foreach violation [lsort -unique $violations] {
        lassign $violation row cell message box
        set joined 1
        while {$joined} {
            set joined 0
            set index 0
            foreach other $merged {
                lassign $other other_row other_cell - other_box
                if {$other_row eq $row && $other_cell eq $cell && [audit::touch $box $other_box]} {
                    set box [list \
                        [expr {min([lindex $box 0], [lindex $other_box 0])}] \
                        [expr {min([lindex $box 1], [lindex $other_box 1])}] \
                        [expr {max([lindex $box 2], [lindex $other_box 2])}] \
                        [expr {max([lindex $box 3], [lindex $other_box 3])}]]
                    set merged [lreplace $merged $index $index]
                    set joined 1
                    break
                }
                incr index
            }
        }
        lappend merged [list $row $cell $message [lmap value $box {format %.3f $value}]]
    }
    return [lsort -index 1 [lsort -index 0 $merged]]
}

proc rules::report {path rows names violations} {
    set text "# Generated by audit/rules.tcl; do not edit.\n"
    append text "# Rows of the relaxed table with Magic on [llength $names] layouts: [join $names {, }].\n"
    append text [format "%-10s %-5s %-5s %-20s %s\n" row kit ours "kit rules" violations]
    foreach row $rows {
        dict with row {
            set count [llength [lsearch -all -index 0 $violations $rule]]
            append text [format "%-10s %-5s %-5s %-20s %d\n" $rule $kit $ours \
                "[lindex $entry 0] [join [lindex $entry 1] ,]" $count]
        }
    }
    set counts {}
    foreach violation $violations {
        dict incr counts [lrange $violation 0 1]
    }
    dict for {key count} $counts {
        append text "violation [join $key] $count\n"
    }
    audit::write_report $path $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 2} {
        puts stderr "usage: tclsh audit/rules.tcl REPORT LAYOUT.mag ..."
        exit 2
    }
    set report [lindex $argv 0]
    if {[catch {
        lassign [rules::audit [file join [file dirname $report] rules] [lrange $argv 1 end]] rows names violations
        rules::report $report $rows $names $violations
    } message]} {
        puts stderr "audit/rules.tcl: $message"
        exit 2
    }
    foreach violation $violations {
        lassign $violation row cell message box
        puts "audit/rules.tcl: $cell breaks $row at ([join $box {, }]) um: [regsub {^[^:]*: } $message {}]"
    }
    puts "audit/rules.tcl: [llength $violations] violations of [llength $rows] rows on [llength $names] layouts"
    exit [expr {[llength $violations] > 0}]
}
