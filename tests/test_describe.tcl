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

test describe_accepts_nor2 {
    lassign [describe::load [file join $root cells pg_nor2_1.tcl]] name body kind
    expect [list $name $kind] {pg_nor2_1 gate}
    expect [dict get $body rows nmos] {VGND A Y B VGND}
}

test describe_accepts_aoi21 {
    lassign [describe::load [file join $root cells pg_aoi21_1.tcl]] name body kind
    expect [list $name $kind] {pg_aoi21_1 gate}
    expect [dict get $body pitches] {0.48 0.50 0.53}
}

test describe_accepts_oai21 {
    lassign [describe::load [file join $root cells pg_oai21_1.tcl]] name body kind
    expect [list $name $kind] {pg_oai21_1 gate}
    expect [dict get $body pitches] {0.60 0.65 0.53}
}

test describe_refuses_swapped_networks {
    expect [describe_test::refusal describe_aoi21_swapped_networks] \
        "cell pg_aoi21_1: with A1=0 A2=0 B1=1 the pmos devices join VVDD to Y, but the function is 0"
}

test describe_refuses_series_pull_down {
    expect [describe_test::refusal describe_nor2_series_nmos] \
        "cell pg_nor2_1: with A=0 B=1 the nmos devices do not join Y to VGND, but the function is 0"
}

test describe_refuses_pitches_length {
    expect [describe_test::refusal describe_pitches_length] \
        "cell pg_nor2_1: pitches gives 3 pitches for 2 gates"
}

test describe_refuses_pitch_not_number {
    expect [describe_test::refusal describe_pitch_not_number] \
        "cell pg_nor2_1: the pitch 'wide' is not a length"
}

test describe_refuses_pitch_zero {
    expect [describe_test::refusal describe_pitch_zero] \
        "cell pg_nor2_1: the pitch '0' is not a length"
}

test describe_refuses_gate_not_input {
    expect [describe_test::refusal describe_gate_not_input] \
        "cell pg_nor2_1: device MP3 has gate Y, which is no input"
}

test describe_refuses_pmos_on_vgnd {
    set message [describe_test::refusal describe_pmos_on_vgnd]
    if {![string match "cell pg_nand2_1: *" $message]} {
        error "refused for another reason: $message"
    }
}
