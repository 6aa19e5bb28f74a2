namespace eval spacing_test {}

# The run folder with the cases of tests/cases/spacing.py, written once.
proc spacing_test::cases {} {
    variable folder
    if {![info exists folder]} {
        set folder [run_folder spacing]
        lassign [python $folder [file join $::root tests cases spacing.py] $folder] status output
        if {$status != 0} {
            unset folder
            error "tests/cases/spacing.py: $output"
        }
    }
    return $folder
}

# Exit status and output of audit/spacing.py on FILE, a case of
# tests/cases/spacing.py unless it is a path.
proc spacing_test::audit {file {cell cuts}} {
    set folder [cases]
    if {[file pathtype $file] ne "absolute"} {
        set file [file join $folder $file.gds]
    }
    return [python $folder [file join $::root audit spacing.py] $file $cell]
}

# The audit's output must hold LINE.
proc spacing_test::expect_line {output line} {
    if {$line ni [split $output \n]} {
        error "no line '$line' in: $output"
    }
}

# The audit must pass each of CELLS as written into build/gds.
proc spacing_test::expect_built {cells} {
    built_gds
    set failures {}
    foreach cell $cells {
        lassign [audit [file join $::root build gds $cell.gds] $cell] status output
        if {$status != 0 || [catch {expect_line $output "spacing: $cell keeps licon.2 and ct.2"}]} {
            lappend failures "$cell: $output"
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

test spacing_passes_built_cells {
    spacing_test::expect_built {pg_nand2_1_s0 pg_nand2_1_s1 pg_nand2_1_s2 pg_sleeptie_1}
}

test spacing_passes_built_nor2 {
    spacing_test::expect_built {pg_nor2_1_s0 pg_nor2_1_s1 pg_nor2_1_s2}
}

test spacing_passes_built_aoi21 {
    spacing_test::expect_built {pg_aoi21_1_s0 pg_aoi21_1_s1 pg_aoi21_1_s2}
}

test spacing_passes_built_oai21 {
    spacing_test::expect_built {pg_oai21_1_s0 pg_oai21_1_s1 pg_oai21_1_s2}
}

test spacing_finds_licon_past_limit {
    lassign [spacing_test::audit licon_past] status output
    expect $status 1
    spacing_test::expect_line $output \
        "licon.2: 0.185 um under 0.190 um between (0.000,0.000;0.170,0.170) and (0.355,0.000;0.525,0.170)"
}

test spacing_passes_licon_at_limit {
    lassign [spacing_test::audit licon_at] status output
    expect $status 0
    spacing_test::expect_line $output \
        "licon: 2 cuts, least spacing 0.190 um between (0.000,0.000;0.170,0.170) and (0.360,0.000;0.530,0.170)"
}

test spacing_finds_mcon_past_limit {
    lassign [spacing_test::audit mcon_past] status output
    expect $status 1
    spacing_test::expect_line $output \
        "ct.2: 0.205 um under 0.210 um between (0.000,1.000;0.170,1.170) and (0.375,1.000;0.545,1.170)"
}

test spacing_passes_mcon_at_limit {
    lassign [spacing_test::audit mcon_at] status output
    expect $status 0
    spacing_test::expect_line $output \
        "mcon: 2 cuts, least spacing 0.210 um between (0.000,1.000;0.170,1.170) and (0.380,1.000;0.550,1.170)"
}

# 0.13 um apart in x and in y, 0.184 um corner to corner
test spacing_finds_licon_diagonal {
    lassign [spacing_test::audit licon_diagonal] status output
    expect $status 1
    spacing_test::expect_line $output \
        "licon.2: 0.184 um under 0.190 um between (0.000,0.000;0.170,0.170) and (0.300,0.300;0.470,0.470)"
}

test spacing_reports_closer_pair_first {
    lassign [spacing_test::audit closer_first] status output
    expect $status 0
    spacing_test::expect_line $output \
        "licon: 4 cuts, least spacing 0.200 um between (0.000,0.000;0.170,0.170) and (0.370,0.000;0.540,0.170)"
    spacing_test::expect_line $output \
        "mcon: 4 cuts, least spacing 0.220 um between (0.000,1.000;0.170,1.170) and (0.390,1.000;0.560,1.170)"
}

test spacing_reports_closer_pair_last {
    lassign [spacing_test::audit closer_last] status output
    expect $status 0
    spacing_test::expect_line $output \
        "licon: 4 cuts, least spacing 0.200 um between (2.000,0.000;2.170,0.170) and (2.370,0.000;2.540,0.170)"
    spacing_test::expect_line $output \
        "mcon: 4 cuts, least spacing 0.220 um between (2.000,1.000;2.170,1.170) and (2.390,1.000;2.560,1.170)"
}

test spacing_fails_without_cuts {
    lassign [spacing_test::audit no_cuts] status output
    expect $status 1
    spacing_test::expect_line $output "spacing: cuts has no licon cuts (66/44)"
}

test spacing_fails_on_missing_file {
    set path [file join [spacing_test::cases] missing.gds]
    lassign [spacing_test::audit $path] status output
    expect $status 1
    expect $output "spacing: no file $path"
}

test spacing_fails_on_missing_cell {
    lassign [spacing_test::audit licon_at pg_nand2_1_s1] status output
    expect $status 1
    expect $output "spacing: [file join [spacing_test::cases] licon_at.gds] has no cell pg_nand2_1_s1"
}

test spacing_fails_on_garbled_file {
    lassign [spacing_test::audit garbled] status output
    expect $status 1
    set path [file join [spacing_test::cases] garbled.gds]
    if {![string match "spacing: $path could not be read: *" $output]} {
        error "got {$output}"
    }
}
