source [file join $root assembly describe.tcl]

namespace eval describe_test {}

proc describe_test::refusal {name} {
    set path [file join $::root tests cases $name.tcl]
    return [::refusal [list describe::load $path]]
}

test describe_accepts_nand2 {
    lassign [describe::load [file join $root cells pg_nand2_1.tcl]] name body
    expect $name pg_nand2_1
    expect [dict get $body rows pmos] {VVDD B Y A VVDD}
}

test describe_refuses_missing_device {
    expect [describe_test::refusal describe_missing_device] \
        "cell pg_nand2_1: row nmos, no column, device MN1 (gate A) stands in no column"
}

test describe_refuses_unknown_net {
    expect [describe_test::refusal describe_unknown_net] \
        "cell pg_nand2_1: row pmos, column 5, no device has the net VDD"
}

test describe_refuses_gate_order {
    expect [describe_test::refusal describe_gate_order] \
        "cell pg_nand2_1: row nmos, column 2, gate A under gate B of the pmos row; the gate order must match"
}

test describe_refuses_unbalanced_brace {
    set path [file join $root tests cases describe_unbalanced.tcl]
    expect [describe_test::refusal describe_unbalanced] \
        "describe: $path could not be read: missing close-brace"
}

test describe_refuses_not_a_list {
    set path [file join $root tests cases describe_not_a_list.tcl]
    expect [describe_test::refusal describe_not_a_list] \
        "describe: $path could not be read: cell pg_nand2_1: the description is not a list of keys and values"
}
