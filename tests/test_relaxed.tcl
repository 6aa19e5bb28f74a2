source [file join $root rules relaxed.tcl]

namespace eval relaxed_test {}

# Rules of ROWS {rule kit ours ...} whose value is below the kit's.
proc relaxed_test::below_kit {rows} {
    set below {}
    foreach {rule kit ours} $rows {
        if {![string is double -strict $kit] || ![string is double -strict $ours]} {
            error "rule $rule has kit value '$kit' and ours '$ours'"
        }
        if {$ours < $kit} {
            lappend below $rule
        }
    }
    return $below
}

test relaxed_rows_at_least_kit {
    set rows {}
    foreach rule [relaxed::rules] {
        lappend rows $rule [relaxed::kit $rule] [relaxed::value $rule]
    }
    if {[llength $rows] == 0} {
        error "relaxed::rules gives no rows"
    }
    expect [relaxed_test::below_kit $rows] {}
}

test relaxed_check_finds_row_below_kit {
    expect [relaxed_test::below_kit {a.1 0.20 0.19  b.1 0.17 0.17  c.1 0.10 0.12  d.1 0.05 0.045}] {a.1 d.1}
}

test relaxed_check_refuses_garbled_row {
    refusal {relaxed_test::below_kit {a.1 0.20 wide}}
}
