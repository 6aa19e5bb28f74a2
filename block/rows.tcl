# Checks that every pg instance of a placed database sits inside a pgdbl
# row on its site grid, with VGND at its bottom and top edges and VPWR
# across its middle:
#   DATABASE=build/block/6_final.odb openroad -no_init -no_splash -exit block/rows.tcl
# The supplies come from the met1 rails where the database has a power
# grid, else from the orientation of the unithd rows, which carry VGND at
# the bottom of an R0 row. Each failure says which of the two it used.

namespace eval rows {}

proc rows::microns {value} {
    variable units
    return [format %.3f [expr {double($value) / $units}]]
}

proc rows::ground {net} {
    return [expr {[$net getSigType] eq "GROUND" || [$net getName] in {VGND VSS}}]
}

proc rows::power {net} {
    return [expr {[$net getSigType] eq "POWER" || [$net getName] in {VPWR VDD}}]
}

# The met1 shapes of the power and ground nets, each as
# {supply yMin yMax xMin xMax net}.
proc rows::rails {block} {
    set rails {}
    foreach net [$block getNets] {
        if {![$net isSpecial]} {
            continue
        }
        if {[ground $net]} {
            set supply VGND
        } elseif {[power $net]} {
            set supply VPWR
        } else {
            continue
        }
        foreach wire [$net getSWires] {
            foreach box [$wire getWires] {
                if {[$box isVia] || [[$box getTechLayer] getName] ne "met1"} {
                    continue
                }
                lappend rails [list $supply [$box yMin] [$box yMax] [$box xMin] [$box xMax] [$net getName]]
            }
        }
    }
    return $rails
}

# The supplies of the rails across height Y from XMIN to XMAX, each as a
# supply and its net name.
proc rows::rail_supply {rails y xmin xmax} {
    set supplies {}
    foreach rail $rails {
        lassign $rail supply bottom top left right net
        if {$bottom < $y && $y < $top && $left < $xmax && $xmin < $right} {
            lappend supplies [list $supply $net]
        }
    }
    return [lsort -unique $supplies]
}

# The supply at height Y across XMIN to XMAX by the unithd row that starts
# there (EDGE bottom or middle of a pg instance) or ends there (EDGE top).
proc rows::row_supply {hd_rows edge y xmin xmax} {
    foreach row $hd_rows {
        set box [$row getBBox]
        if {[$box xMin] > $xmin || [$box xMax] < $xmax} {
            continue
        }
        set flipped [expr {[$row getOrient] in {MX R180}}]
        if {$edge ne "top" && [$box yMin] == $y} {
            return [expr {$flipped ? "VPWR" : "VGND"}]
        }
        if {$edge eq "top" && [$box yMax] == $y} {
            return [expr {$flipped ? "VGND" : "VPWR"}]
        }
    }
    return none
}

# Why INSTANCE is misplaced, or {}.
proc rows::placement_fault {instance pg_rows} {
    set box [$instance getBBox]
    set xmin [$box xMin]
    set xmax [$box xMax]
    set ymin [$box yMin]
    set ymax [$box yMax]
    set rows_here {}
    foreach row $pg_rows {
        set row_box [$row getBBox]
        if {[$row_box yMin] == $ymin && [$row_box yMax] == $ymax} {
            lappend rows_here $row
        }
    }
    if {![llength $rows_here]} {
        return "no pgdbl row spans y [microns $ymin] to [microns $ymax]"
    }
    foreach row $rows_here {
        set row_box [$row getBBox]
        if {$xmin < [$row_box xMin] || $xmax > [$row_box xMax]} {
            continue
        }
        set offset [expr {($xmin - [$row_box xMin]) % [$row getSpacing]}]
        if {$offset} {
            return "x [microns $xmin] is [microns $offset] past a site of [$row getName]"
        }
        return {}
    }
    set names [lmap row $rows_here {$row getName}]
    return "x [microns $xmin] to [microns $xmax] leaves the pgdbl row [join $names { and }]"
}

proc rows::check {path} {
    variable units
    if {![file isfile $path]} {
        error "no database $path"
    }
    if {[catch {read_db $path} message]} {
        error "cannot read $path: $message"
    }
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        error "$path holds no block"
    }
    set units [$block getDbUnitsPerMicron]
    set pg_rows {}
    set hd_rows {}
    set rows [$block getRows]
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    foreach row $rows {
        switch -- [[$row getSite] getName] {
            pgdbl {lappend pg_rows $row}
            unithd {lappend hd_rows $row}
        }
    }
    set rails [rails $block]
    if {[llength $rails]} {
        set source "the met1 rails"
    } else {
        set source "the unithd rows (no met1 power rails)"
    }
    set instances 0
    set faults {}
    foreach instance [$block getInsts] {
        set master [[$instance getMaster] getName]
        if {![string match pg_* $master]} {
            continue
        }
        incr instances
        set name "[$instance getName] ($master)"
        if {![$instance isPlaced]} {
            lappend faults "$name is not placed"
            continue
        }
        set box [$instance getBBox]
        set xmin [$box xMin]
        set xmax [$box xMax]
        set place "$name at ([microns $xmin], [microns [$box yMin]]) [$instance getOrient]"
        set fault [placement_fault $instance $pg_rows]
        if {$fault ne ""} {
            lappend faults "$place: $fault"
        }
        set middle [expr {([$box yMin] + [$box yMax]) / 2}]
        foreach edge {bottom middle top} y [list [$box yMin] $middle [$box yMax]] \
                expected {VGND VPWR VGND} {
            set by_rows [row_supply $hd_rows $edge $y $xmin $xmax]
            set where [expr {$edge eq "middle" ? "across its middle" : "at its $edge edge"}]
            if {![llength $rails]} {
                if {$by_rows ne $expected} {
                    set found [expr {$by_rows eq "none" ? "no unithd row" : $by_rows}]
                    lappend faults "$place: $found $where y [microns $y] by $source, $expected expected"
                }
                continue
            }
            set supplies [rail_supply $rails $y $xmin $xmax]
            if {[llength $supplies] == 1 && [lindex $supplies 0 0] eq $expected} {
                continue
            }
            set found [lmap supply $supplies {format "%s (net %s)" {*}$supply}]
            if {![llength $found]} {
                set found [list "no rail"]
            }
            set fault "$place: [join $found { and }] $where y [microns $y] by $source, $expected expected"
            if {$by_rows eq $expected} {
                append fault "; the unithd rows put $expected there, so the grid disagrees with the rows"
            }
            lappend faults $fault
        }
    }
    if {!$instances} {
        error "$path holds no pg instance"
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return "$instances pg instances sit on pgdbl rows with VGND at both edges and VPWR across the middle by $source"
}

if {![info exists env(DATABASE)]} {
    puts "rows: DATABASE names no database"
    exit 1
}
if {[catch {rows::check $env(DATABASE)} message]} {
    foreach line [split $message \n] {
        puts "rows: $line"
    }
    exit 1
}
puts "rows: $env(DATABASE): $message"
exit 0
