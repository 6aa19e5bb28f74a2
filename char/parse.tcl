# Records of a characterisation log. Any sign of a failed analysis or
# measure stops the run with the point it belongs to. Warnings count: an
# index past the grid gives only a warning, and ngspice then takes the last
# point in its place.

namespace eval parse {
    variable failures {
        {(?i)\merror\M}
        {(?i)\mfailed\M}
        {(?i)out of interval}
        {(?i)\mnan\M}
        {(?i)timestep too small}
        {(?i)singular matrix}
        {(?i)no convergence}
        {(?i)\maborted\M}
        {(?i)could not find}
        {(?i)\mwarning\M}
    }
}

# A dict from each record's label (its words before the first key=value)
# to a dict of its fields.
proc parse::log {path where} {
    variable failures
    if {![file readable $path]} {
        error "characterise $where: no log $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set records [dict create]
    set point "before the first analysis"
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^begin (.*)$} $line -> label]} {
            set point $label
            continue
        }
        foreach pattern $failures {
            if {[regexp $pattern $line]} {
                error "characterise $where, point '$point': ngspice printed '[string trim $line]'"
            }
        }
        if {$line eq "end of deck"} {
            set ended 1
            continue
        }
        if {![regexp {^record (.*)$} $line -> body]} {
            continue
        }
        set label {}
        set fields [dict create]
        foreach word $body {
            if {[regexp {^([a-z_0-9]+)=(.*)$} $word -> key value]} {
                # A failed measure leaves the field empty.
                if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                    error "characterise $where, point '$label': $key is '$value', no number"
                }
                dict set fields $key $value
            } elseif {[dict size $fields]} {
                error "characterise $where, point '$label': cannot read '$word' in '$line'"
            } else {
                lappend label $word
            }
        }
        if {[dict exists $records $label]} {
            error "characterise $where: point '$label' is recorded twice"
        }
        dict set records $label $fields
    }
    if {!$ended} {
        error "characterise $where, point '$point': the deck did not run to its end (ngspice crashed or stopped)"
    }
    return $records
}
