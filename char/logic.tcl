# Boolean functions as the descriptions write them: names, ! & | and
# parentheses.

namespace eval logic {}

proc logic::value {function assignment} {
    if {![regexp {^[A-Za-z0-9_!&|() ]+$} $function]} {
        error "logic: the function '$function' has characters outside ! & | ( ) and names"
    }
    set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]
    foreach name $names {
        if {![dict exists $assignment $name]} {
            error "logic: the function '$function' names $name, which has no value"
        }
    }
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $function {[dict get $assignment &]}]
    set expression [string map {& && | ||} [subst -nobackslashes -novariables $expression]]
    return [expr "!!($expression)"]
}

# Every assignment of INPUTS, the first input as the most significant bit.
proc logic::states {inputs} {
    set count [llength $inputs]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        set bit [expr {$count - 1}]
        foreach pin $inputs {
            dict set state $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend states $state
    }
    return $states
}

proc logic::states_where {function inputs value} {
    set found {}
    foreach state [states $inputs] {
        if {[value $function $state] == $value} {
            lappend found $state
        }
    }
    return $found
}

# For PIN: the side states in which the output follows it, the output's
# edge when PIN rises, and the side states in which the output stays.
proc logic::sensitising {function inputs pin} {
    set side [lsearch -all -inline -not -exact $inputs $pin]
    set follow {}
    set quiet {}
    set edges {}
    foreach state [states $side] {
        set low [value $function [dict merge $state [dict create $pin 0]]]
        set high [value $function [dict merge $state [dict create $pin 1]]]
        if {$low == $high} {
            lappend quiet $state
        } else {
            lappend follow $state
            lappend edges [expr {$high ? "rise" : "fall"}]
        }
    }
    if {![llength $follow]} {
        error "logic: the output of '$function' never follows $pin"
    }
    set edges [lsort -unique $edges]
    if {[llength $edges] != 1} {
        error "logic: '$function' is not unate in $pin"
    }
    return [list $follow [lindex $edges 0] $quiet]
}
