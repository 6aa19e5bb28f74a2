source [file join $root audit cuts.tcl]

namespace eval audit_cuts_test {
    variable cases [file join $::root tests cases]
    variable script [file join $::root audit cuts.tcl]
}

# Pairs of cuts::count on boxes in nanometres, with diff and tap joined
proc audit_cuts_test::count {boxes {labels {}} {joined {{diff tap}}}} {
    return [cuts::count $boxes $labels $joined]
}

# The pairs as {node count}
proc audit_cuts_test::nodes {pairs} {
    return [lmap pair $pairs {list [lindex $pair 4] [lindex $pair 3]}]
}

# Exit status, output and report of audit/cuts.tcl on ARGS after the report
proc audit_cuts_test::cli {folder args} {
    variable script
    set report [file join $folder report.txt]
    lassign [run $folder tclsh $script $report {*}$args] status output
    set text {}
    if {[file exists $report]} {
        set file [open $report]
        set text [read $file]
        close $file
    }
    return [list $status $output $text]
}

proc audit_cuts_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# The audit through Magic on the cases, each run once: "failing" lists one
# single cut and a stale row, "passing" lists both single cuts.
proc audit_cuts_test::through_magic {name} {
    variable runs
    if {![info exists runs($name)]} {
        set folder [run_folder audit_cuts_$name]
        set list [case audit_cuts_list.tcl]
        if {$name eq "passing"} {
            set list [edited_copy $list {
                {audit_cuts_two {mcon li1 met1 0.135 0.085}} {audit_cuts_channel {licon diff li1 0.600 0.325}}
                {a node that has two cuts, so the row is stale} {the drain of the case's transistor, listed}
            } [file join $folder list.tcl]]
        }
        set runs($name) [cli $folder [case audit_cuts_two.mag] [case audit_cuts_channel.mag] \
            --twins [case audit_cuts_twin.mag] --list $list]
    }
    return $runs($name)
}

proc audit_cuts_test::lines {text pattern} {
    return [lsearch -all -inline -glob [split $text \n] $pattern]
}

# Counting on boxes

test audit_cuts_two_cuts_make_no_single_node {
    set pairs [audit_cuts_test::count {
        li1 {{0 0 600 170}} met1 {{-60 -60 660 230}} mcon {{50 0 220 170} {430 0 600 170}}
    }]
    expect [audit_cuts_test::nodes $pairs] {{{mcon li1 met1 0.135 0.085} 2}}
}

test audit_cuts_one_cut_is_a_single_node {
    set pairs [audit_cuts_test::count {
        li1 {{0 0 600 170}} met1 {{-60 -60 660 230}} mcon {{430 0 600 170}}
    } {{Y met1 300 85}}]
    expect $pairs {{mcon li1 met1 1 {mcon li1 met1 0.515 0.085} Y}}
}

test audit_cuts_cuts_sharing_an_edge_are_one_cut {
    foreach cuts {{{0 0 170 170} {170 0 345 170}} {{170 0 345 170} {0 0 170 170}}} {
        set pairs [audit_cuts_test::count [list li1 {{0 0 400 170}} met1 {{-60 -60 460 230}} mcon $cuts]]
        expect [audit_cuts_test::nodes $pairs] {{{mcon li1 met1 0.1725 0.085} 1}}
    }
}

test audit_cuts_cuts_touching_at_a_corner_are_one_cut {
    set pairs [audit_cuts_test::count {
        li1 {{0 0 340 340}} met1 {{-60 -60 400 400}} mcon {{0 0 170 170} {170 170 340 340}}
    }]
    expect [audit_cuts_test::nodes $pairs] {{{mcon li1 met1 0.170 0.170} 1}}
}

test audit_cuts_cuts_five_nanometres_apart_are_two {
    set pairs [audit_cuts_test::count {
        li1 {{0 0 345 170}} met1 {{-60 -60 405 230}} mcon {{0 0 170 170} {175 0 345 170}}
    }]
    expect [audit_cuts_test::nodes $pairs] {{{mcon li1 met1 0.085 0.085} 2}}
}

test audit_cuts_boxes_sharing_an_edge_are_one_piece {
    # 5 nm of shared edge, the least on the grid
    set pairs [audit_cuts_test::count {
        li1 {{0 0 400 400} {400 395 800 795}} met1 {{-60 -60 860 860}}
        mcon {{100 100 270 270} {500 500 670 670}}
    }]
    expect [audit_cuts_test::nodes $pairs] {{{mcon li1 met1 0.185 0.185} 2}}
}

test audit_cuts_boxes_meeting_at_a_corner_are_two_pieces {
    set pairs [audit_cuts_test::count {
        li1 {{0 0 400 400} {400 400 800 800}} met1 {{-60 -60 860 860}}
        mcon {{100 100 270 270} {500 500 670 670}}
    }]
    expect [audit_cuts_test::nodes $pairs] {{{mcon li1 met1 0.185 0.185} 1} {{mcon li1 met1 0.585 0.585} 1}}
}

test audit_cuts_diffusion_and_tap_join_where_the_tech_joins_them {
    set boxes {
        diff {{0 0 300 300}} tap {{300 0 600 300}} li1 {{0 65 600 235}}
        licon {{65 65 235 235} {365 65 535 235}}
    }
    expect [audit_cuts_test::nodes [audit_cuts_test::count $boxes]] {{{licon diff li1 0.150 0.150} 2}}
    expect [audit_cuts_test::nodes [audit_cuts_test::count $boxes {} {}]] \
        {{{licon diff li1 0.150 0.150} 1} {{licon tap li1 0.450 0.150} 1}}
}

test audit_cuts_net_label_reaches_across_cuts {
    # Y is on met1, which joins the li1 over the poly contact
    set pairs [audit_cuts_test::count {
        poly {{0 0 290 370}} li1 {{0 100 800 270}} met1 {{540 40 860 330}}
        licon {{60 100 230 270}} mcon {{600 100 770 270}}
    } {{Y met1 700 185}}]
    expect [lmap pair $pairs {list [lindex $pair 4 0] [lindex $pair 5]}] {{licon Y} {mcon Y}}
}

test audit_cuts_cut_without_conductor_below_fails {
    set message [refusal {audit_cuts_test::count {li1 {{0 0 170 170}} licon {{0 0 170 170}}}}]
    expect $message "a licon cut at (0.085, 0.085) um has no conductor below (poly, diff, tap)"
}

test audit_cuts_cut_without_conductor_above_fails {
    set message [refusal {audit_cuts_test::count {li1 {{0 0 170 170}} mcon {{0 0 170 170}}}}]
    expect $message "a mcon cut at (0.085, 0.085) um has no conductor above (met1)"
}

# Magic's CIF

test audit_cuts_reads_magic_cif {
    lassign [cuts::read_cif [audit_cuts_test::case audit_cuts_sample.cif] audit_cuts_sample {MCON LI1 MET1}] boxes labels
    expect $boxes {MCON {{50 0 220 170} {430 0 600 170}} LI1 {{0 0 600 170}} MET1 {{-60 -60 660 230}}}
    expect $labels {{Y MET1 300.0 85.0}}
}

test audit_cuts_unreadable_cif_fails {
    set folder [run_folder audit_cuts_cif]
    set case [audit_cuts_test::case audit_cuts_sample.cif]
    foreach {edits expected} {
        {{B 340 340 1030 170;} {P 0 0 10 10;}} {audit_cuts_sample.cif line 6 is no CIF that the audit reads: 'P 0 0 10 10;'}
        {{B 340 340 1030 170;} {B 340 340 1030 170 1 0;}} {audit_cuts_sample.cif line 6 is no CIF that the audit reads: 'B 340 340 1030 170 1 0;'}
        {{B 340 340 1030 170;} {B 341 340 1030 170;}} {audit_cuts_sample.cif line 6: an edge off the nanometre grid}
        {{L LI1;} {L NWELL;}} {audit_cuts_sample.cif line 7: layer NWELL is none of the audit's (MCON, LI1, MET1)}
        {{94 Y 600 170 MET1;} {94 Y 600 170 NWELL;}} {audit_cuts_sample.cif line 11: label Y on layer NWELL, none of the audit's}
        {{9 audit_cuts_sample;} {9 other;}} {audit_cuts_sample.cif line 3: the symbol is other, not audit_cuts_sample}
        {{C 1;} {C 1 T 100 0;}} {audit_cuts_sample.cif line 14 is no CIF that the audit reads: 'C 1 T 100 0;'}
        {{DF;} {DF;
DS 1 1 20;}} {audit_cuts_sample.cif line 14 is no CIF that the audit reads: 'DS 1 1 20;'}
        {End {}} {audit_cuts_sample.cif is cut short: it holds no flat cell defined, called and ended}
    } {
        set path [edited_copy $case $edits [file join $folder audit_cuts_sample.cif]]
        expect [refusal {cuts::read_cif $path audit_cuts_sample {MCON LI1 MET1}}] $expected
    }
    expect [refusal {cuts::read_cif [file join $folder nothing.cif] nothing {MCON}}] \
        "no CIF file [file join $folder nothing.cif]"
}

# The tech file

test audit_cuts_conductors_follow_the_connect_section {
    set conductors [cuts::conductor_types [tech::read [tech::kit_path]]]
    set types [dict get $conductors types]
    foreach {layer held} {
        poly {poly polycont nmos pmos pmoshvt scnmos scpmoshvt}
        diff {ndiff pdiff ndiffc pdiffc}
        tap  {nsubdiff psubdiff nsubdiffcont psubdiffcont}
        li1  {locali polycont ndiffc nsubdiffcont viali}
        met1 {metal1 viali via1}
        met2 {metal2 via1}
    } {
        foreach type $held {
            if {$type ni [dict get $types $layer]} {
                error "$layer lacks $type"
            }
        }
    }
    # The channel is no diffusion, so it splits source from drain
    foreach type {nmos pmos pmoshvt nsubdiff} {
        if {$type in [dict get $types diff]} {
            error "diff holds $type"
        }
    }
    expect [dict get $conductors joined] {{diff tap}}
}

# The list

test audit_cuts_list_reads {
    set rows [cuts::read_list [file join $::root audit single_cuts.tcl]]
    if {![llength $rows]} {
        error "the list holds no rows"
    }
    foreach row $rows {
        expect [llength [lindex $row 1]] 5
    }
}

test audit_cuts_garbled_list_fails {
    set folder [run_folder audit_cuts_list]
    set case [audit_cuts_test::case audit_cuts_list.tcl]
    set row "the list's row audit_cuts_channel {licon diff li1 0.150 0.325}"
    set row_with "the list's row audit_cuts_channel"
    foreach {edits expected} [list \
        [list "\{the source" "the source"] "the list * does not read: *" \
        [list "{the source of the case's transistor, listed}" ""] "the list * is not rows of cell, node and reason" \
        [list "0.150 0.325" "0.150"] "$row_with {licon diff li1 0.150}: the node is not cut, lower, upper, x and y" \
        [list "licon diff li1" "via2 diff li1"] "$row_with {via2 diff li1 0.150 0.325}: via2 is no cut layer of the audit" \
        [list "licon diff li1" "licon met1 li1"] "$row_with {licon met1 li1 0.150 0.325}: met1 is no layer below licon" \
        [list "licon diff li1" "licon diff met1"] "$row_with {licon diff met1 0.150 0.325}: met1 is not the layer above licon" \
        [list "0.150 0.325" "0.15 0.325"] "$row_with {licon diff li1 0.15 0.325}: 0.15 is no place in um as the audit writes it" \
        [list "{the source of the case's transistor, listed}" "{ }"] "$row gives no reason" \
        [list "audit_cuts_two {mcon li1 met1 0.135 0.085}" "audit_cuts_channel {licon diff li1 0.150 0.325}"] "$row stands twice" \
        [list audit_cuts_channel Audit_cuts_channel] "the list's row Audit_cuts_channel {licon diff li1 0.150 0.325}: 'Audit_cuts_channel' is no cell name" \
    ] {
        set path [edited_copy $case $edits [file join $folder list.tcl]]
        set message [refusal {cuts::read_list $path}]
        if {![string match $expected $message]} {
            error "got {$message}, expected {$expected}"
        }
    }
    expect [refusal {cuts::read_list [file join $folder nothing.tcl]}] \
        "no list of single cuts [file join $folder nothing.tcl]"
}

test audit_cuts_judge_names_listed_unlisted_and_stale {
    set single {licon poly li1 1 {licon poly li1 0.470 1.200} A}
    set double {licon poly li1 2 {licon poly li1 1.370 1.200} B}
    set cells [dict create pg_x_1_s0 [list $single] pg_x_1_s1 [list $single $double] pg_y_1 [list $single $double]]
    set rows {
        {pg_x_1 {licon poly li1 0.470 1.200} {by function}}
        {pg_y_1 {licon poly li1 1.370 1.200} {no longer single}}
        {pg_z_1 {licon poly li1 0.470 1.200} {no such cell}}
    }
    lassign [cuts::judge $cells $rows] singles stale
    expect $singles [list \
        {pg_x_1_s0 {licon poly li1 0.470 1.200} A {by function}} \
        {pg_x_1_s1 {licon poly li1 0.470 1.200} A {by function}} \
        {pg_y_1 {licon poly li1 0.470 1.200} A {}}]
    expect $stale [list \
        {pg_y_1 {licon poly li1 1.370 1.200} {pg_y_1 holds no single cut there}} \
        {pg_z_1 {licon poly li1 0.470 1.200} {no audited layout is pg_z_1 or a configuration of it}}]
}

test audit_cuts_function_row_is_stale_in_one_configuration {
    set pair {licon poly li1 1 {licon poly li1 0.470 1.200} A}
    set cells [dict create pg_x_1_s0 [list $pair] pg_x_1_s1 {}]
    lassign [cuts::judge $cells {{pg_x_1 {licon poly li1 0.470 1.200} {by function}}}] singles stale
    expect $stale {{pg_x_1 {licon poly li1 0.470 1.200} {pg_x_1_s1 holds no single cut there}}}
}

test audit_cuts_two_rows_for_one_node_fail {
    set pair {licon poly li1 1 {licon poly li1 0.470 1.200} A}
    set message [refusal {cuts::judge [dict create pg_x_1_s0 [list $pair]] {
        {pg_x_1 {licon poly li1 0.470 1.200} {by function}}
        {pg_x_1_s0 {licon poly li1 0.470 1.200} {by cell}}
    }}]
    expect $message "the list names pg_x_1_s0 {licon poly li1 0.470 1.200} in 2 rows"
}

# The command, without Magic

test audit_cuts_cannot_audit_without_its_inputs {
    global env
    set folder [run_folder audit_cuts_inputs]
    set two [audit_cuts_test::case audit_cuts_two.mag]
    set garbled [edited_copy $two {{rect 22 0 43 17} {rect 22 0 43}} [file join $folder audit_cuts_garbled.mag]]
    set bad_list [edited_copy [audit_cuts_test::case audit_cuts_list.tcl] {{0.150 0.325} {0.15 0.325}} \
        [file join $folder list.tcl]]
    foreach {arguments expected} [list \
        [list [file join $folder audit_cuts_missing.mag]] "audit/cuts.tcl: no layout [file join $folder audit_cuts_missing.mag]" \
        [list $garbled] "audit/cuts.tcl: $garbled: line 9 is not Magic's layout format: 'rect 22 0 43'" \
        [list $two --twins [file join $folder audit_cuts_missing_twin.mag]] "audit/cuts.tcl: no layout [file join $folder audit_cuts_missing_twin.mag]" \
        [list $two --list $bad_list] "audit/cuts.tcl: the list's row audit_cuts_channel {licon diff li1 0.15 0.325}: 0.15 is no place in um as the audit writes it" \
        [list --twins $two] "usage: tclsh audit/cuts.tcl REPORT LAYOUT.mag ... \[--twins TWIN.mag ...\] \[--list LIST\]" \
    ] {
        lassign [audit_cuts_test::cli $folder {*}$arguments] status output
        expect [list $status $output] [list 2 $expected]
    }
    set kit [file join $folder nokit]
    lassign [run $folder env PDK_ROOT=$kit tclsh $audit_cuts_test::script [file join $folder report.txt] $two] status output
    expect [list $status $output] [list 2 "audit/cuts.tcl: no tech file [file join $kit sky130A libs.tech magic sky130A.tech]"]
}

# The command through Magic

test audit_cuts_two_cut_node_passes {
    lassign [audit_cuts_test::through_magic failing] status output report
    expect [audit_cuts_test::lines $report {cell audit_cuts_two *}] {{cell audit_cuts_two licon 0/0 mcon 1/0 via 0/0}}
    expect [audit_cuts_test::lines $report {single audit_cuts_two *}] {}
}

test audit_cuts_channel_splits_source_from_drain {
    lassign [audit_cuts_test::through_magic failing] status output report
    expect [audit_cuts_test::lines $report {cell audit_cuts_channel *}] {{cell audit_cuts_channel licon 2/2 mcon 0/0 via 0/0}}
}

test audit_cuts_listed_single_cut_passes {
    lassign [audit_cuts_test::through_magic failing] status output report
    expect [audit_cuts_test::lines $report {single * 0.150 0.325*}] \
        {{single audit_cuts_channel {licon diff li1 0.150 0.325} net Y listed: the source of the case's transistor, listed}}
    expect [audit_cuts_test::lines $output {* 0.150, 0.325*}] {}
}

test audit_cuts_unlisted_single_cut_fails {
    lassign [audit_cuts_test::through_magic failing] status output report
    expect $status 1
    expect [audit_cuts_test::lines $output {*that the list does not name}] \
        {{audit/cuts.tcl: audit_cuts_channel has one licon cut from diff to li1 at (0.600, 0.325) um, net Y, that the list does not name}}
    expect [audit_cuts_test::lines $report {single * 0.600 0.325*}] \
        {{single audit_cuts_channel {licon diff li1 0.600 0.325} net Y not listed}}
}

test audit_cuts_stale_row_fails {
    lassign [audit_cuts_test::through_magic failing] status output report
    expect $status 1
    expect [audit_cuts_test::lines $output {*stale:*}] \
        {{audit/cuts.tcl: the list's row audit_cuts_two {mcon li1 met1 0.135 0.085} is stale: audit_cuts_two holds no single cut there}}
    expect [audit_cuts_test::lines $report {stale *}] \
        {{stale audit_cuts_two {mcon li1 met1 0.135 0.085}: audit_cuts_two holds no single cut there}}
}

test audit_cuts_twins_never_gate {
    lassign [audit_cuts_test::through_magic passing] status output report
    expect $status 0
    expect [audit_cuts_test::lines $report {twin *}] {{twin audit_cuts_twin licon 0/0 mcon 1/1 via 0/0}}
    expect [lindex [split $output \n] end] \
        "audit/cuts.tcl: 2 single-cut nodes on 2 layouts, 0 not listed, 0 stale rows"
}

test audit_cuts_report_is_short_and_the_same_on_every_run {
    lassign [audit_cuts_test::through_magic failing] - - failing
    lassign [audit_cuts_test::through_magic passing] - - passing
    expect [lindex [split $failing \n] 0] "# Generated by audit/cuts.tcl; do not edit."
    foreach pattern {{cell *} {twin *}} {
        expect [audit_cuts_test::lines $failing $pattern] [audit_cuts_test::lines $passing $pattern]
    }
    if {[string first $::root $failing] >= 0 || [string first $::run_root $failing] >= 0} {
        error "the report names a path of this run"
    }
    expect [llength [split [string trim $failing] \n]] 8
}

test audit_cuts_tech_it_cannot_read_fails {
    set folder [run_folder audit_cuts_tech]
    set kit [tech::kit_path]
    set poly "*poly,xpc,allfets,polyfill\t*poly,xpc,allfets,polyfill"
    foreach {edits expected} [list \
        [list "\nconnect\n" "\nlinks\n"] "the tech file has no connect section" \
        [list $poly "*poly,nokind *poly"] "the tech file's type list '*poly,nokind' holds 'nokind', which the audit does not read" \
        [list $poly "*poly *poly ndiff"] "the tech file's connect line '*poly *poly ndiff' is not two type lists" \
        [list $poly "*poly,ndiff *poly,ndiff"] "the conductor layers poly and diff share the type ndiff" \
    ] {
        set path [edited_copy $kit $edits [file join $folder sky130A.tech]]
        expect [refusal {cuts::conductor_types [tech::read $path]}] $expected
    }
}
