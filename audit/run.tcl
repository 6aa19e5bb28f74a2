# The tclsh side of the audits: each layout is read before Magic sees it,
# and Magic runs one script of audit/magic.tcl with the derived tech file.

namespace eval audit {
    variable here [file dirname [file normalize [info script]]]
    # Magic loads a truncated or garbled .mag with a warning and goes on, so
    # each line must be one of these before Magic reads the file.
    variable grammar {
        {^#}
        {^magic$}
        {^tech \S+$}
        {^magscale \d+ \d+$}
        {^timestamp -?\d+$}
        {^<< [a-z0-9_]+ >>$}
        {^rect -?\d+ -?\d+ -?\d+ -?\d+$}
        {^(rlabel|flabel) \S+ .*\S$}
        {^port \d+ \S+( \S+)*$}
        {^string \S+ .*$}
        {^use \S+ \S+( \S+)?$}
        {^transform -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+$}
        {^box -?\d+ -?\d+ -?\d+ -?\d+$}
        {^$}
    }
}

# Whether two boxes {x1 y1 x2 y2} share a point, a corner too.
proc audit::touch {first second} {
    lassign $first x1 y1 x2 y2
    lassign $second u1 v1 u2 v2
    return [expr {$x1 <= $u2 && $u1 <= $x2 && $y1 <= $v2 && $v1 <= $y2}]
}

# Cell name of the layout at PATH, after reading every line of it.
proc audit::check_layout {path} {
    variable grammar
    if {![file isfile $path]} {
        error "no layout $path"
    }
    set file [open $path]
    set lines [split [string trimright [read $file] \n] \n]
    close $file
    set number 0
    foreach line $lines {
        incr number
        set known 0
        foreach pattern $grammar {
            if {[regexp $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "$path: line $number is not Magic's layout format: '$line'"
        }
    }
    if {[lsearch -exact $lines magic] < 0} {
        error "$path: no 'magic' line, so it is no Magic layout"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        error "$path: does not end with '<< end >>', so it is cut short"
    }
    set tech [lsearch -inline -regexp $lines {^tech }]
    if {$tech ne "tech sky130A"} {
        error "$path: drawn for '[lindex $tech 1]', not sky130A"
    }
    return [file rootname [file tail $path]]
}

# The result lines of Magic running STEP of audit/magic.tcl on PATHS with
# the tech file TECH, in FOLDER. A run that ends without "audit: done" is an
# error.
proc audit::magic {folder tech step paths args} {
    variable here
    set names [lmap path $paths {check_layout $path}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "two layouts of one name among $paths"
    }
    set script [file join $folder $step.tcl]
    set file [open $script w]
    puts $file [list source [file join $here magic.tcl]]
    puts $file [list audit::run $step [lmap path $paths {file normalize $path}] {*}$args]
    close $file
    set log [file join $folder $step.log]
    if {[catch {exec magic -dnull -noconsole -rcfile /dev/null -T [file normalize $tech] \
            $script </dev/null >$log 2>@1} message]} {
        if {![file exists $log]} {
            error "Magic could not run: $message"
        }
    }
    set file [open $log]
    set lines [split [read $file] \n]
    close $file
    set results {}
    foreach line $lines {
        if {[regexp {^audit: (.*)$} $line -> result]} {
            lappend results $result
        }
    }
    set last [lindex $results end]
    if {[lindex $last 0] eq "error"} {
        error "Magic: [lindex $last 1]"
    }
    if {$last ne "done"} {
        error "Magic stopped before the end of its audit; see $log"
    }
    return [lrange $results 0 end-1]
}

# Writes TEXT as the report at PATH, making its folder.
proc audit::write_report {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}
