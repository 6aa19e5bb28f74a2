# The redundant-cut audit on the CIF that Magic writes:
#   tclsh audit/cuts.tcl REPORT LAYOUT.mag ... [--twins TWIN.mag ...] [--list LIST]
# It exits 1 when a layout holds a single-cut node that the list (by default
# audit/single_cuts.tcl) does not name or when a row of the list names a
# node that the layouts do not hold, and 2 when it cannot audit. The twins
# are counted and never judged.

namespace eval cuts {
    variable here [file dirname [file normalize [info script]]]
    # Each cut layer of tech::cuts with the conductor layers below it and
    # the one above it
    variable joins {
        licon {poly diff tap} li1
        mcon  li1             met1
        via   met1            met2
    }
    # Each conductor layer holds the types of its plane that the tech file's
    # connect section joins to one of its seeds. The transistors join poly
    # and not the diffusion, so a channel splits its source from its drain.
    # The layer tap takes the diffusion types that it also joins to a well.
    variable conductors {
        poly active poly
        diff active {ndiff pdiff}
        li1  locali locali
        met1 metal1 metal1
        met2 metal2 metal2
    }
}

source [file join $cuts::here tech.tcl]
source [file join $cuts::here run.tcl]

# Canonical names, planes, contact residues and aliases of the tech file
proc cuts::tech_types {lines} {
    set planes {}
    lassign [tech::section $lines planes] first last
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {[regexp {^\s*([^#\s]\S*)\s*$} $line -> names]} {
            set names [split $names ,]
            foreach name $names {
                dict set planes $name [lindex $names 0]
            }
        }
    }
    set names {}
    set home {}
    lassign [tech::section $lines types] first last
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^\s*-?(\S+)\s+(\S+)\s*$} $line -> plane types]} {
            error "the tech file's type line '[string trim $line]' is not 'plane names'"
        }
        if {![dict exists $planes $plane]} {
            error "the tech file's type line '[string trim $line]' names no plane of its planes section"
        }
        set types [split $types ,]
        foreach name $types {
            dict set names $name [lindex $types 0]
        }
        dict set home [lindex $types 0] [dict get $planes $plane]
    }
    set residues {}
    lassign [tech::section $lines contact] first last
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        set words [regexp -inline -all {\S+} $line]
        if {![llength $words] || [string match #* [lindex $words 0]] || [lindex $words 0] eq "stackable"} {
            continue
        }
        set canonical {}
        foreach word $words {
            if {![dict exists $names $word]} {
                error "the tech file's contact line '[string trim $line]' names '$word', which is no type"
            }
            lappend canonical [dict get $names $word]
        }
        dict set residues [lindex $canonical 0] [lrange $canonical 1 end]
    }
    set aliases {}
    lassign [tech::section $lines aliases] first last
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {[regexp {^\s*([^#\s]\S*)\s+(\S+)\s*$} $line -> name list]} {
            dict set aliases $name $list
        }
    }
    set types {}
    dict for {type plane} $home {
        set on [list $plane]
        if {[dict exists $residues $type]} {
            foreach residue [dict get $residues $type] {
                lappend on [dict get $home $residue]
            }
        }
        dict set types $type [lsort -unique $on]
    }
    return [dict create names $names home $home planes $types residues $residues aliases $aliases]
}

# Canonical types of the tech file's type list TEXT. A "*" before a type
# adds the contacts that have it as a residue.
proc cuts::expand {tech text {seen {}}} {
    set types {}
    foreach term [split $text ,] {
        if {[dict exists $tech aliases $term]} {
            if {$term in $seen} {
                error "the tech file's alias $term refers to itself"
            }
            lappend types {*}[expand $tech [dict get $tech aliases $term] [concat $seen $term]]
            continue
        }
        set name [string range $term [string match {\**} $term] end]
        if {![dict exists $tech names $name]} {
            error "the tech file's type list '$text' holds '$term', which the audit does not read"
        }
        set type [dict get $tech names $name]
        lappend types $type
        if {$name ne $term} {
            dict for {contact residues} [dict get $tech residues] {
                if {$type in $residues} {
                    lappend types $contact
                }
            }
        }
    }
    return [lsort -unique $types]
}

# Pairs of types that the connect section joins, each as "a b" both ways
proc cuts::connections {lines tech} {
    set pairs {}
    lassign [tech::section $lines connect] first last
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        set words [regexp -inline -all {\S+} $line]
        if {![llength $words] || [string match #* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 2} {
            error "the tech file's connect line '[string trim $line]' is not two type lists"
        }
        foreach a [expand $tech [lindex $words 0]] {
            foreach b [expand $tech [lindex $words 1]] {
                dict set pairs "$a $b" 1
                dict set pairs "$b $a" 1
            }
        }
    }
    return $pairs
}

# The types that stand for TYPE on PLANE: a contact by its residues there
proc cuts::on_plane {tech type plane} {
    if {![dict exists $tech residues $type]} {
        return [list $type]
    }
    return [lmap residue [dict get $tech residues $type] {
        if {[dict get $tech home $residue] ne $plane} continue
        set residue
    }]
}

# Whether the connect section joins TYPE to one of OTHERS on PLANE
proc cuts::joined {tech connected plane type others} {
    foreach own [on_plane $tech $type $plane] {
        foreach other $others {
            foreach residue [on_plane $tech $other $plane] {
                if {$own eq $residue || [dict exists $connected "$own $residue"]} {
                    return 1
                }
            }
        }
    }
    return 0
}

# Types of each conductor layer and the pairs of layers of one plane that
# the connect section joins
proc cuts::conductor_types {lines} {
    variable conductors
    set tech [tech_types $lines]
    set connected [connections $lines $tech]
    set types {}
    set planes {}
    foreach {layer plane seeds} $conductors {
        set found {}
        dict for {type on} [dict get $tech planes] {
            if {$plane in $on && [joined $tech $connected $plane $type $seeds]} {
                lappend found $type
            }
        }
        if {![llength $found]} {
            error "no type of the tech file joins $seeds on the plane $plane"
        }
        dict set types $layer $found
        dict set planes $layer $plane
    }
    # A tap is a diffusion type that the connect section joins to a well
    set wells [dict keys [dict filter [dict get $tech home] value well]]
    set diff {}
    set tap {}
    foreach type [dict get $types diff] {
        set well 0
        foreach residue [on_plane $tech $type [dict get $planes diff]] {
            foreach other $wells {
                if {[dict exists $connected "$residue $other"]} {
                    set well 1
                }
            }
        }
        if {$well} {
            lappend tap $type
        } else {
            lappend diff $type
        }
    }
    if {![llength $tap] || ![llength $diff]} {
        error "the tech file's connect section joins [expr {[llength $tap] ? "every" : "no"}] diffusion type to a well, so the audit cannot tell taps from diffusion"
    }
    dict set types diff $diff
    dict set types tap $tap
    dict set planes tap [dict get $planes diff]
    set joined {}
    set layers [dict keys $types]
    foreach first $layers {
        foreach second [lrange $layers [expr {[lsearch $layers $first] + 1}] end] {
            set plane [dict get $planes $first]
            if {$plane ne [dict get $planes $second]} {
                continue
            }
            set join 0
            foreach type [dict get $types $first] {
                if {$type in [dict get $types $second]} {
                    error "the conductor layers $first and $second share the type $type"
                }
                if {[joined $tech $connected $plane $type [dict get $types $second]]} {
                    set join 1
                }
            }
            if {$join} {
                lappend joined [list $first $second]
            }
        }
    }
    return [dict create types $types joined $joined]
}

# The lines of the CIF style vuvia: the cut layers of Magic's GDS style and
# one layer of each conductor, with its labels
proc cuts::output {lines types} {
    set output [tech::cut_layers $lines]
    dict for {layer list} $types {
        lappend output " layer [string toupper $layer] [join $list ,]" "  labels [join $list ,]"
    }
    return $output
}

# Boxes in nanometres {x1 y1 x2 y2} of each layer of LAYERS and the labels
# {name layer x y} of the flat cell NAME, from the CIF file at PATH
proc cuts::read_cif {path name layers} {
    if {![file isfile $path]} {
        error "no CIF file $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set boxes [dict create {*}[concat {*}[lmap layer $layers {list $layer {}}]]]
    set labels {}
    set state before
    set layer {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        set where "[file tail $path] line $number"
        if {$line eq "" || [regexp {^\(.*\);$} $line]} {
            continue
        }
        if {$state eq "before" && [regexp {^DS 1 (\d+) (\d+);$} $line -> numerator denominator]} {
            if {$numerator == 0 || $denominator == 0} {
                error "$where: scale $numerator/$denominator"
            }
            set state symbol
        } elseif {$state eq "symbol" && [regexp {^9 (\S+);$} $line -> symbol]} {
            if {$symbol ne $name} {
                error "$where: the symbol is $symbol, not $name"
            }
        } elseif {$state eq "symbol" && [regexp {^L (\S+);$} $line -> layer]} {
            if {![dict exists $boxes $layer]} {
                error "$where: layer $layer is none of the audit's ([join $layers {, }])"
            }
        } elseif {$state eq "symbol" && $layer ne "" \
                && [regexp {^B (\d+) (\d+) (-?\d+) (-?\d+);$} $line -> length width x y]} {
            set box {}
            foreach {centre size} [list $x $length $y $width $x -$length $y -$width] {
                set twice [expr {(2 * $centre - $size) * $numerator * 10}]
                if {$twice % (2 * $denominator)} {
                    error "$where: an edge off the nanometre grid"
                }
                lappend box [expr {$twice / (2 * $denominator)}]
            }
            dict lappend boxes $layer $box
        } elseif {$state eq "symbol" && [regexp {^94 (\S+) (-?\d+) (-?\d+)( \S+)?;$} $line -> label x y on]} {
            set on [string trim $on]
            if {$on ne ""} {
                if {![dict exists $boxes $on]} {
                    error "$where: label $label on layer $on, none of the audit's"
                }
                set point [lmap value [list $x $y] {expr {$value * $numerator * 10.0 / $denominator}}]
                lappend labels [list $label $on {*}$point]
            }
        } elseif {$state eq "symbol" && $line eq "DF;"} {
            set state defined
        } elseif {$state eq "defined" && $line eq "C 1;"} {
            set state called
        } elseif {$state eq "called" && $line in {E End}} {
            set state ended
        } else {
            error "$where is no CIF that the audit reads: '$line'"
        }
    }
    if {$state ne "ended"} {
        error "[file tail $path] is cut short: it holds no flat cell defined, called and ended"
    }
    return [list $boxes $labels]
}

# Overlap of two boxes along x and along y, negative where apart
proc cuts::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax2, $bx2) - max($ax1, $bx1)}] [expr {min($ay2, $by2) - max($ay1, $by1)}]]
}

# Boxes that share area
proc cuts::overlap {a b} {
    lassign [overlaps $a $b] x y
    return [expr {$x > 0 && $y > 0}]
}

# Whether one of the boxes MEMBERS shares area with BOX
proc cuts::covers {members box} {
    foreach member $members {
        if {[overlap $member $box]} {
            return 1
        }
    }
    return 0
}

# Boxes that share area or an edge of positive length
proc cuts::abut {a b} {
    lassign [overlaps $a $b] x y
    return [expr {$x >= 0 && $y >= 0 && ($x > 0 || $y > 0)}]
}

# Groups of the indices of BOXES that TEST links, directly or in a chain
proc cuts::groups {boxes test} {
    set count [llength $boxes]
    set order [lsort -integer -indices -index 0 $boxes]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    for {set position 0} {$position < $count} {incr position} {
        set first [lindex $order $position]
        set box [lindex $boxes $first]
        foreach second [lrange $order [expr {$position + 1}] end] {
            set other [lindex $boxes $second]
            if {[lindex $other 0] > [lindex $box 2]} {
                break
            }
            if {[$test $box $other]} {
                set a [root parent $first]
                set b [root parent $second]
                set parent([expr {max($a, $b)}]) [expr {min($a, $b)}]
            }
        }
    }
    set groups {}
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [root parent $index] $index
    }
    return [dict values $groups]
}

proc cuts::root {array index} {
    upvar 1 $array parent
    while {$parent($index) != $index} {
        set index $parent($index)
    }
    return $index
}

proc cuts::boxes_of {boxes layer} {
    if {[dict exists $boxes $layer]} {
        return [dict get $boxes $layer]
    }
    return {}
}

proc cuts::micrometres {nanometres} {
    if {$nanometres == round($nanometres)} {
        return [format %.3f [expr {$nanometres / 1000.0}]]
    }
    return [format %.4f [expr {$nanometres / 1000.0}]]
}

# The pairs of touching conductor pieces that the cuts join, from BOXES of
# each layer (nanometres) and LABELS {name layer x y}. JOINED holds the
# pairs of conductor layers whose abutting boxes make one piece. Each pair
# is {cut lower upper count node net}: node is {cut lower upper x y} of
# its first cut, x and y in um, and net the labels of the net that holds
# the pair through every cut, "-" when it holds none.
proc cuts::count {boxes labels joined} {
    variable joins
    # Conductor pieces
    set conductor {}
    foreach {cut lower upper} $joins {
        foreach layer [concat $lower $upper] {
            if {$layer ni $conductor} {
                lappend conductor $layer
            }
        }
    }
    set all {}
    set layer_of {}
    foreach layer $conductor {
        foreach box [boxes_of $boxes $layer] {
            lappend all $box
            lappend layer_of $layer
        }
    }
    # Layers whose abutting boxes make one piece share a class
    set class {}
    foreach layer $conductor {
        dict set class $layer $layer
    }
    foreach pair $joined {
        lassign $pair first second
        set from [dict get $class $second]
        dict for {layer name} $class {
            if {$name eq $from} {
                dict set class $layer [dict get $class $first]
            }
        }
    }
    set piece_of {}
    set number 0
    foreach name [lsort -unique [dict values $class]] {
        set indices {}
        for {set index 0} {$index < [llength $all]} {incr index} {
            if {[dict get $class [lindex $layer_of $index]] eq $name} {
                lappend indices $index
            }
        }
        foreach group [groups [lmap index $indices {lindex $all $index}] cuts::abut] {
            incr number
            foreach position $group {
                dict set piece_of [lindex $indices $position] $number
            }
        }
    }
    # Cuts and the pieces they join
    set pairs {}
    set links {}
    foreach {cut lower upper} $joins {
        set cut_boxes [boxes_of $boxes $cut]
        foreach group [groups $cut_boxes audit::touch] {
            set members [lmap index $group {lindex $cut_boxes $index}]
            set x1 [tcl::mathfunc::min {*}[lmap box $members {lindex $box 0}]]
            set y1 [tcl::mathfunc::min {*}[lmap box $members {lindex $box 1}]]
            set x2 [tcl::mathfunc::max {*}[lmap box $members {lindex $box 2}]]
            set y2 [tcl::mathfunc::max {*}[lmap box $members {lindex $box 3}]]
            set centre [list [micrometres [expr {($x1 + $x2) / 2.0}]] [micrometres [expr {($y1 + $y2) / 2.0}]]]
            set below {}
            set above {}
            for {set index 0} {$index < [llength $all]} {incr index} {
                set layer [lindex $layer_of $index]
                set box [lindex $all $index]
                if {($layer ni $lower && $layer ne $upper) || ![covers $members $box]} {
                    continue
                }
                if {$layer in $lower} {
                    dict lappend below [dict get $piece_of $index] $layer
                } else {
                    dict lappend above [dict get $piece_of $index] $layer
                }
            }
            if {![dict size $below] || ![dict size $above]} {
                set missing [expr {![dict size $below] ? "below ([join $lower {, }])" : "above ($upper)"}]
                error "a $cut cut at ([join $centre {, }]) um has no conductor $missing"
            }
            dict for {low low_layers} $below {
                foreach up [dict keys $above] {
                    set key [list $cut $low $up]
                    if {![dict exists $pairs $key]} {
                        dict set pairs $key [list [join [lsort -unique $low_layers] +] $upper]
                    }
                    dict lappend pairs $key $centre
                    lappend links [list $low $up]
                }
            }
        }
    }
    # Nets through every cut, and their labels
    for {set piece 1} {$piece <= $number} {incr piece} {
        set parent($piece) $piece
    }
    foreach link $links {
        lassign [lmap piece $link {root parent $piece}] a b
        set parent([expr {max($a, $b)}]) [expr {min($a, $b)}]
    }
    set names {}
    foreach label $labels {
        lassign $label name layer x y
        set point [list $x $y $x $y]
        for {set index 0} {$index < [llength $all]} {incr index} {
            if {[lindex $layer_of $index] eq $layer && [audit::touch $point [lindex $all $index]]} {
                dict lappend names [root parent [dict get $piece_of $index]] $name
                break
            }
        }
    }
    set result {}
    dict for {key value} $pairs {
        lassign $key cut low up
        set centres [lassign $value lower_layers upper]
        set net -
        if {[dict exists $names [root parent $low]]} {
            set net [join [lsort -unique [dict get $names [root parent $low]]] ,]
        }
        lappend result [list $cut $lower_layers $upper [llength $centres] \
            [list $cut $lower_layers $upper {*}[lindex $centres 0]] $net]
    }
    return [lsort -index 4 -dictionary $result]
}

# Rows {cell node reason} of the list of single cuts at PATH
proc cuts::read_list {path} {
    variable joins
    if {![file isfile $path]} {
        error "no list of single cuts $path"
    }
    set reader [interp create -safe]
    set status [catch {
        $reader invokehidden source $path
        $reader eval {set single_cuts::rows}
    } rows]
    interp delete $reader
    if {$status} {
        error "the list $path does not read: $rows"
    }
    if {[catch {llength $rows}] || [llength $rows] % 3} {
        error "the list $path is not rows of cell, node and reason"
    }
    set seen {}
    set result {}
    foreach {cell node reason} $rows {
        set row "the list's row $cell {$node}"
        if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
            error "$row: '$cell' is no cell name"
        }
        if {[catch {llength $node}] || [llength $node] != 5} {
            error "$row: the node is not cut, lower, upper, x and y"
        }
        lassign $node cut lower upper x y
        set index [lsearch -exact $joins $cut]
        if {$index < 0 || $index % 3} {
            error "$row: $cut is no cut layer of the audit"
        }
        foreach layer [split $lower +] {
            if {$layer ni [lindex $joins [expr {$index + 1}]]} {
                error "$row: $layer is no layer below $cut"
            }
        }
        if {$upper ne [lindex $joins [expr {$index + 2}]]} {
            error "$row: $upper is not the layer above $cut"
        }
        foreach value [list $x $y] {
            if {![regexp {^-?\d+\.\d{3}\d?$} $value]} {
                error "$row: $value is no place in um as the audit writes it"
            }
        }
        if {[string trim $reason] eq ""} {
            error "$row gives no reason"
        }
        if {[list $cell $node] in $seen} {
            error "$row stands twice"
        }
        lappend seen [list $cell $node]
        lappend result [list $cell $node [string trim $reason]]
    }
    return $result
}

# The function whose configuration CELL is, or CELL
proc cuts::function {cell} {
    if {[regexp {^(.+)_s\d+$} $cell -> function]} {
        return $function
    }
    return $cell
}

# Each single-cut node of CELLS (name and pairs) as {cell node net reason},
# the reason empty where no row names it, and the stale rows {cell node
# why}. A row names a cell or, by its function, each configuration of it.
proc cuts::judge {cells rows} {
    set singles {}
    set found {}
    dict for {cell pairs} $cells {
        foreach pair $pairs {
            lassign $pair - - - count node net
            if {$count != 1} {
                continue
            }
            set named [lmap row $rows {
                lassign $row name place
                if {$place ne $node || $name ni [list $cell [function $cell]]} continue
                set row
            }]
            if {[llength $named] > 1} {
                error "the list names $cell {$node} in [llength $named] rows"
            }
            lappend singles [list $cell $node $net [lindex $named 0 2]]
            lappend found [list $cell $node]
        }
    }
    set stale {}
    foreach row $rows {
        lassign $row name node
        set covered [lmap cell [dict keys $cells] {
            if {$name ni [list $cell [function $cell]]} continue
            set cell
        }]
        if {![llength $covered]} {
            lappend stale [list $name $node "no audited layout is $name or a configuration of it"]
        }
        foreach cell $covered {
            if {[list $cell $node] ni $found} {
                lappend stale [list $name $node "$cell holds no single cut there"]
            }
        }
    }
    return [list $singles $stale]
}

# The tech file of the audit, derived into FOLDER from the kit's LINES and
# the CONDUCTORS that conductor_types finds in them
proc cuts::derive {lines conductors folder} {
    file mkdir $folder
    return [tech::write $lines [output $lines [dict get $conductors types]] {} \
        [file join $folder vuvia_cuts.tech]]
}

# Boxes in nanometres of each layer of joins and labels {name layer x y}
# of each layout of PATHS, by cell name, from the CIF that Magic writes
# into FOLDER with the derived tech file TECH
proc cuts::shapes {folder tech paths} {
    variable joins
    set folder [file normalize $folder]
    set written {}
    foreach result [audit::magic $folder $tech write_cif $paths $folder] {
        if {![regexp {^written (\S+) (.+)$} $result -> name path]} {
            error "Magic printed 'audit: $result'"
        }
        dict set written $name $path
    }
    set layers {}
    foreach {cut lower upper} $joins {
        lappend layers $cut {*}$lower $upper
    }
    set cif_layers [lmap layer [lsort -unique $layers] {string toupper $layer}]
    set shapes {}
    foreach path $paths {
        set name [file rootname [file tail $path]]
        if {![dict exists $written $name]} {
            error "Magic wrote no CIF of $name"
        }
        lassign [read_cif [dict get $written $name] $name $cif_layers] cif_boxes cif_labels
        set boxes {}
        dict for {layer list} $cif_boxes {
            dict set boxes [string tolower $layer] $list
        }
        set labels [lmap label $cif_labels {lreplace $label 1 1 [string tolower [lindex $label 1]]}]
        dict set shapes $name [list $boxes $labels]
    }
    return $shapes
}

# Pairs of each layout of PATHS and of TWINS, with the tech file derived
# into FOLDER, as two dictionaries of cell names
proc cuts::audit {folder paths twins {tech {}}} {
    set lines [tech::read $tech]
    set conductors [conductor_types $lines]
    set shapes [shapes $folder [derive $lines $conductors $folder] [concat $paths $twins]]
    set results {}
    foreach group [list $paths $twins] {
        set counted {}
        foreach path $group {
            set name [file rootname [file tail $path]]
            lassign [dict get $shapes $name] boxes labels
            if {[catch {count $boxes $labels [dict get $conductors joined]} pairs]} {
                error "$name: $pairs"
            }
            dict set counted $name $pairs
        }
        lappend results $counted
    }
    return $results
}

# Pairs and single-cut pairs of each cut layer, as "licon 12/2 mcon 5/0 via 0/0"
proc cuts::tally {pairs} {
    variable joins
    set text {}
    foreach {cut lower upper} $joins {
        set all [lsearch -all -index 0 $pairs $cut]
        set single [lmap index $all {
            if {[lindex $pairs $index 3] != 1} continue
            set index
        }]
        lappend text $cut [llength $all]/[llength $single]
    }
    return [join $text]
}

proc cuts::report {path cells twins singles stale} {
    set text "# Generated by audit/cuts.tcl; do not edit.\n"
    append text "# Per cut layer, pairs of touching conductor pieces / pairs joined by one cut.\n"
    foreach cell [lsort [dict keys $cells]] {
        append text "cell $cell [tally [dict get $cells $cell]]\n"
    }
    foreach single [lsort -index 0 $singles] {
        lassign $single cell node net reason
        if {$reason eq ""} {
            append text "single $cell {$node} net $net not listed\n"
        } else {
            append text "single $cell {$node} net $net listed: $reason\n"
        }
    }
    foreach row $stale {
        lassign $row cell node why
        append text "stale $cell {$node}: $why\n"
    }
    foreach twin [lsort [dict keys $twins]] {
        append text "twin $twin [tally [dict get $twins $twin]]\n"
    }
    audit::write_report $path $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh audit/cuts.tcl REPORT LAYOUT.mag ... \[--twins TWIN.mag ...\] \[--list LIST\]"
    set report [lindex $argv 0]
    set paths {}
    set twins {}
    set list [file join $cuts::here single_cuts.tcl]
    set target paths
    for {set index 1} {$index < $argc} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "--twins"} {
            set target twins
        } elseif {$word eq "--list" && $index + 1 < $argc} {
            set list [lindex $argv [incr index]]
        } elseif {[string match --* $word]} {
            puts stderr $usage
            exit 2
        } else {
            lappend $target $word
        }
    }
    if {$report eq "" || ![llength $paths]} {
        puts stderr $usage
        exit 2
    }
    if {[catch {
        set rows [cuts::read_list $list]
        lassign [cuts::audit [file join [file dirname $report] cuts] $paths $twins] cells counted
        lassign [cuts::judge $cells $rows] singles stale
        cuts::report $report $cells $counted $singles $stale
    } message]} {
        puts stderr "audit/cuts.tcl: $message"
        exit 2
    }
    set unlisted 0
    foreach single $singles {
        lassign $single cell node net reason
        if {$reason eq ""} {
            lassign $node cut lower upper x y
            puts "audit/cuts.tcl: $cell has one $cut cut from $lower to $upper at ($x, $y) um, net $net, that the list does not name"
            incr unlisted
        }
    }
    foreach row $stale {
        lassign $row cell node why
        puts "audit/cuts.tcl: the list's row $cell {$node} is stale: $why"
    }
    puts "audit/cuts.tcl: [llength $singles] single-cut nodes on [dict size $cells] layouts, $unlisted not listed, [llength $stale] stale rows"
    exit [expr {$unlisted > 0 || [llength $stale] > 0}]
}
