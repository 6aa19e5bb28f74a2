source [file join $root audit rules.tcl]

namespace eval audit_rules_test {
    variable results {}
    # Rows each further case of tests/cases/audit_rules_cases.tcl must
    # break. A contact area yields cuts at the kit's spacing (R5). The li1
    # corners at 0.13 and 0.19 um are 0.230 um apart, at 0.14 and 0.14 um
    # 0.198 um, at 0.195 and 0.04 um 0.199 um; the licon corners at 0.14
    # um are 0.198 um apart, at 0.13 um 0.184 um. The pFETs break their
    # row whether their channel is pfet_01v8_hvt's or pfet_01v8's.
    variable extras {
        licon_2_area             licon.2
        ct_2_area                ct.2
        via_2_area               via.2
        li_3_corner_x130_y190    {}
        li_3_corner_x190_y130    {}
        li_3_corner_x140_y140    li.3
        li_3_corner_x195_y040    li.3
        licon_2_corner_x140_y140 {}
        licon_2_corner_x130_y130 licon.2
        poly_7_hvt_past_framed   poly.7
        poly_7_pfet_past_framed  poly.7
        difftap_8_hvt_channel_framed difftap.8
        licon_2_kit_lambda       licon.2
    }
}

# The value of SCRIPT, run once. A failure fails every later call too.
proc audit_rules_test::once {key script} {
    variable results
    if {![dict exists $results $key]} {
        set status [catch {uplevel 1 $script} value]
        dict set results $key [list $status $value]
    }
    lassign [dict get $results $key] status value
    if {$status} {
        error $value
    }
    return $value
}

# The run folder of the cases, drawn in one Magic run.
proc audit_rules_test::cases {} {
    return [once cases {
        set folder [run_folder audit_rules_cases]
        lassign [magic $folder [file join $::root tests cases audit_rules_cases.tcl]] status output
        set log [file join $folder magic.log]
        set file [open $log w]
        puts $file $output
        close $file
        if {$status != 0 || "result done" ni [split $output \n]} {
            error "tests/cases/audit_rules_cases.tcl did not draw every case; see $log"
        }
        set folder
    }]
}

proc audit_rules_test::layout {name} {
    return [file join [cases] $name.mag]
}

proc audit_rules_test::case_names {} {
    variable extras
    set names {}
    foreach rule [relaxed::rules] {
        foreach kind {at past kit past_framed} {
            lappend names [string map {. _} $rule]_$kind
        }
    }
    return [concat $names [dict keys $extras]]
}

# Rows, names and violations of one audit of every case and of
# tests/cases/audit_rules_li.mag. The case written without magscale comes
# last, after the cases at magscale 1 2.
proc audit_rules_test::audit {} {
    return [once audit {
        set names [lsearch -all -inline -not -exact [case_names] licon_2_kit_lambda]
        set paths [lmap name $names {layout $name}]
        lappend paths [file join $::root tests cases audit_rules_li.mag] [layout licon_2_kit_lambda]
        rules::audit [run_folder audit_rules] $paths
    }]
}

# Rows broken in each layout of the audit
proc audit_rules_test::broken {} {
    return [once broken {
        lassign [audit] rows names violations
        set broken {}
        foreach name $names {
            dict set broken $name {}
        }
        foreach violation $violations {
            lassign $violation row cell
            dict lappend broken $cell $row
        }
        dict map {name rows} $broken {lsort -unique $rows}
    }]
}

proc audit_rules_test::expect_broken {name rows} {
    set broken [broken]
    if {![dict exists $broken $name]} {
        error "the audit checked no layout $name"
    }
    expect [dict get $broken $name] $rows
}

proc audit_rules_test::expect_message {message pattern} {
    if {![string match $pattern $message]} {
        error "the message '$message' does not match '$pattern'"
    }
}

proc audit_rules_test::kit_lines {} {
    return [once kit_lines {tech::read [tech::kit_path]}]
}

# The relaxed table with each row's values replaced as in CHANGES
# {rule {kit ours} ...}.
proc audit_rules_test::table {changes} {
    set table {}
    foreach {rule what kit ours} $relaxed::table {
        if {[dict exists $changes $rule]} {
            lassign [dict get $changes $rule] kit ours
        }
        lappend table $rule $what $kit $ours
    }
    return $table
}

# The map with word INDEX of RULE's entry replaced by WORD.
proc audit_rules_test::map {rule index word} {
    set map $rules::map
    dict set map $rule [lreplace [dict get $map $rule] $index $index $word]
    return $map
}

namespace eval audit_rules_test {
    # Rows at our value, one grid step past it, at the kit's value, and one
    # grid step past it with every marker inside the bounding box
    foreach rule [relaxed::rules] {
        set case [string map {. _} $rule]
        test audit_rules_${case}_at [list audit_rules_test::expect_broken ${case}_at {}]
        test audit_rules_${case}_past [list audit_rules_test::expect_broken ${case}_past $rule]
        test audit_rules_${case}_kit [list audit_rules_test::expect_broken ${case}_kit $rule]
        test audit_rules_${case}_past_framed [list audit_rules_test::expect_broken ${case}_past_framed $rule]
    }

    # Contact areas, corners, pFETs and a layout without magscale
    dict for {case rows} $extras {
        test audit_rules_$case [list audit_rules_test::expect_broken $case $rows]
    }
}

test audit_rules_passes_hand_written_layout {
    audit_rules_test::expect_broken audit_rules_li {}
}

# Magic rescales its grid when it loads the first layout at magscale 1 2.
test audit_rules_lambda_layout_first {
    set lambda [audit_rules_test::layout licon_2_kit_lambda]
    set file [open $lambda]
    set text [read $file]
    close $file
    if {[string match *magscale* $text]} {
        error "the case licon_2_kit_lambda was written at magscale, not in lambda"
    }
    lassign [rules::audit [run_folder audit_rules_lambda] \
        [list $lambda [audit_rules_test::layout licon_2_past]]] - - violations
    expect [lsort -unique [lmap violation $violations {lrange $violation 0 1}]] \
        {{licon.2 licon_2_kit_lambda} {licon.2 licon_2_past}}
}

test audit_rules_reports_place_and_message {
    lassign [audit_rules_test::audit] rows names violations
    expect [lmap row $rows {dict get $row rule}] [relaxed::rules]
    set found [lsearch -all -inline -index 1 $violations li_3_past]
    if {![llength $found]} {
        error "no violation in li_3_past"
    }
    # The li1 shapes end at x 0.175 and start at 0.370 um.
    foreach violation $found {
        lassign $violation row cell message box
        expect $row li.3
        audit_rules_test::expect_message $message "li.3: *"
        lassign $box x1 y1 x2 y2
        if {$x1 < 0.170 || $x2 > 0.375 || $y1 < 0.005 || $y2 > 0.505} {
            error "the box $box of '$message' is not at the gap"
        }
    }
}

test audit_rules_derives_every_row {
    set rows [rules::rows $relaxed::table $rules::map]
    lassign [rules::derive [audit_rules_test::kit_lines] $rows] output checks
    set missing {}
    foreach rule [relaxed::rules] {
        if {[lsearch -glob $checks "*\"$rule: *"] < 0} {
            lappend missing $rule
        }
    }
    expect $missing {}
}

# Table and map
test audit_rules_refuses_unmapped_row {
    audit_rules_test::expect_message \
        [refusal {rules::rows $relaxed::table [dict remove $rules::map li.3]}] \
        "*li.3*maps to no kit rule*"
}

test audit_rules_refuses_map_of_missing_row {
    set map $rules::map
    dict set map nokit.1 {tile poly.2}
    audit_rules_test::expect_message [refusal {rules::rows $relaxed::table $map}] \
        "*nokit.1*relaxed table lacks*"
}

test audit_rules_refuses_unknown_kind {
    set map [audit_rules_test::map poly.2 0 slab]
    audit_rules_test::expect_message [refusal {rules::rows $relaxed::table $map}] "*poly.2*slab*"
}

test audit_rules_refuses_missing_kit_rule_of_tile_row {
    set rows [rules::rows $relaxed::table [audit_rules_test::map poly.2 1 nokit.1]]
    audit_rules_test::expect_message [refusal {rules::derive [audit_rules_test::kit_lines] $rows}] \
        "*poly.2*nokit.1*tech file lacks*"
}

test audit_rules_refuses_missing_kit_rule_of_cut_row {
    set rows [rules::rows $relaxed::table [audit_rules_test::map licon.2 1 nokit.1]]
    audit_rules_test::expect_message [refusal {rules::derive [audit_rules_test::kit_lines] $rows}] \
        "*licon.2*nokit.1*tech file lacks*"
}

# The kit's tech file holds poly.2 at 0.21 um, nowhere at 0.22.
test audit_rules_refuses_tile_row_without_kit_value {
    set rows [rules::rows [audit_rules_test::table {poly.2 {0.22 0.25}}] $rules::map]
    audit_rules_test::expect_message [refusal {rules::derive [audit_rules_test::kit_lines] $rows}] \
        "*poly.2*0.22*"
}

test audit_rules_refuses_unknown_cut_check {
    set rows [rules::rows $relaxed::table [audit_rules_test::map licon.2 2 width]]
    audit_rules_test::expect_message [refusal {rules::derive [audit_rules_test::kit_lines] $rows}] \
        "*licon.2*width*"
}

# No statement of poly.7 names pnp, so pfethvt cannot go beside it.
test audit_rules_refuses_addition_beside_absent_type {
    set rows [rules::rows $relaxed::table [audit_rules_test::map poly.7 2 {pnp pfethvt}]]
    audit_rules_test::expect_message [refusal {rules::derive [audit_rules_test::kit_lines] $rows}] \
        "*poly.7*pfethvt beside pnp*"
}

test audit_rules_adds_pfethvt_to_poly_7 {
    set rows [rules::rows $relaxed::table $rules::map]
    lassign [rules::derive [audit_rules_test::kit_lines] $rows] output checks
    expect [llength [lsearch -all -glob $checks "*pfet,scpfet,ppu,pfethvt 270 *poly.7*"]] 1
}

# Inputs
test audit_rules_refuses_missing_tech {
    set folder [run_folder audit_rules_missing_tech]
    audit_rules_test::expect_message [refusal {
        rules::audit $folder [list [file join $root tests cases audit_rules_li.mag]] \
            [file join $folder nokit.tech]
    }] "no tech file *nokit.tech"
}

test audit_rules_refuses_missing_layout {
    set folder [run_folder audit_rules_missing_layout]
    audit_rules_test::expect_message [refusal {
        rules::audit $folder [list [file join $folder nolayout.mag]]
    }] "no layout *nolayout.mag"
}

# A copy of tests/cases/audit_rules_li.mag with EDITS, in a fresh run
# folder NAME.
proc audit_rules_test::edited_layout {name edits} {
    set folder [run_folder $name]
    return [edited_copy [file join $::root tests cases audit_rules_li.mag] $edits \
        [file join $folder $name.mag]]
}

test audit_rules_refuses_truncated_rect {
    set path [audit_rules_test::edited_layout audit_rules_truncated_rect \
        {"rect 74 0 108 100" "rect 74 0 108"}]
    audit_rules_test::expect_message [refusal {rules::audit [file dirname $path] [list $path]}] \
        "*line 7 is not Magic's layout format: 'rect 74 0 108'"
}

test audit_rules_refuses_layout_cut_short {
    set path [audit_rules_test::edited_layout audit_rules_cut_short {"<< end >>\n" ""}]
    audit_rules_test::expect_message [refusal {rules::audit [file dirname $path] [list $path]}] \
        "*cut short*"
}

# The report that both audits write
test audit_report_makes_its_folder {
    set path [file join [run_folder audit_report] reports report.txt]
    audit::write_report $path "row 1\nrow 2"
    set file [open $path]
    set text [read $file]
    close $file
    expect $text "row 1\nrow 2"
}

test audit_report_refuses_a_file_for_its_folder {
    set folder [run_folder audit_report_blocked]
    set blocker [file join $folder reports]
    set file [open $blocker w]
    close $file
    audit_rules_test::expect_message [refusal {audit::write_report [file join $blocker report.txt] text}] \
        "*reports*"
}

# Command line
proc audit_rules_test::expect_report_line {path pattern} {
    if {![file exists $path]} {
        error "no report $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    if {[lsearch -regexp $lines $pattern] < 0} {
        error "no line like '$pattern' in $path"
    }
}

test audit_rules_command_line_violation {
    set folder [run_folder audit_rules_command_violation]
    lassign [run $folder [info nameofexecutable] [file join $root audit rules.tcl] report.txt \
        [audit_rules_test::layout li_3_at] [audit_rules_test::layout li_3_past]] status output
    expect $status 1
    set lines [split $output \n]
    if {[lsearch -regexp $lines {^audit/rules.tcl: li_3_past breaks li\.3 at \(}] < 0} {
        error "no violation of li.3 in li_3_past: $output"
    }
    if {[lsearch -glob $lines *li_3_at*] >= 0} {
        error "li_3_at is named: $output"
    }
    if {![regexp "violations of [llength [relaxed::rules]] rows on 2 layouts$" [lindex $lines end]]} {
        error "the last line is '[lindex $lines end]'"
    }
    set report [file join $folder report.txt]
    audit_rules_test::expect_report_line $report {^li\.3 +0\.17 +0\.20 +\S+ li\.3 +[1-9][0-9]*$}
    audit_rules_test::expect_report_line $report {^violation li\.3 li_3_past [1-9][0-9]*$}
}

test audit_rules_command_line_clean {
    set folder [run_folder audit_rules_command_clean]
    lassign [run $folder [info nameofexecutable] [file join $root audit rules.tcl] report.txt \
        [audit_rules_test::layout li_3_at]] status output
    expect $status 0
    expect [lindex [split $output \n] end] \
        "audit/rules.tcl: 0 violations of [llength [relaxed::rules]] rows on 1 layouts"
    audit_rules_test::expect_report_line [file join $folder report.txt] {^li\.3 +0\.17 +0\.20 +\S+ li\.3 +0$}
}

# Status, output and report of a command line that cannot audit, with the
# environment ENVIRONMENT {name value ...}.
proc audit_rules_test::refused_command {name environment args} {
    set folder [run_folder $name]
    set command [list [info nameofexecutable] [file join $::root audit rules.tcl] {*}$args]
    if {[llength $environment]} {
        set command [list env {*}[lmap {key value} $environment {string cat $key = $value}] {*}$command]
    }
    lassign [run $folder {*}$command] status output
    expect $status 2
    if {[file exists [file join $folder report.txt]]} {
        error "a report was written"
    }
    return $output
}

test audit_rules_command_line_missing_layout {
    audit_rules_test::expect_message \
        [audit_rules_test::refused_command audit_rules_command_missing {} report.txt nolayout.mag] \
        "audit/rules.tcl: no layout nolayout.mag"
}

test audit_rules_command_line_garbled_layout {
    set path [audit_rules_test::edited_layout audit_rules_command_truncated_rect \
        {"rect 74 0 108 100" "rect 74 0 108"}]
    audit_rules_test::expect_message \
        [audit_rules_test::refused_command audit_rules_command_garbled {} report.txt $path] \
        "audit/rules.tcl: *line 7 is not Magic's layout format*"
}

test audit_rules_command_line_missing_tech {
    set folder [run_folder audit_rules_command_nokit]
    audit_rules_test::expect_message \
        [audit_rules_test::refused_command audit_rules_command_missing_tech \
            [list PDK_ROOT [file join $folder nokit]] report.txt \
            [file join $root tests cases audit_rules_li.mag]] \
        "audit/rules.tcl: no tech file *nokit*"
}

test audit_rules_command_line_without_layouts {
    audit_rules_test::expect_message \
        [audit_rules_test::refused_command audit_rules_command_usage {} report.txt] \
        "usage: *"
}
