namespace eval configurations_test {}

# Layers on which each pair of CELL's configurations differ, from
# tests/gds_xor.py on the built GDS: {{first second} {layer ...} ...}.
proc configurations_test::differences {cell} {
    built_gds
    set paths [lmap configuration {s0 s1 s2} {file join $::root build gds ${cell}_$configuration.gds}]
    lassign [python [run_folder configurations_$cell] [file join $::root tests gds_xor.py] {*}$paths] status output
    if {$status != 0} {
        error "gds_xor.py: $output"
    }
    set layers {}
    foreach line [split $output \n] {
        if {[regexp {^compared (\S+) (\S+) (\d+)$} $line -> first second count]} {
            if {$count == 0} {
                error "$first and $second have no layers"
            }
            dict set layers "$first $second" {}
        } elseif {[regexp {^differ (\S+) (\S+) (\S+)$} $line -> first second layer]} {
            dict lappend layers "$first $second" $layer
        } else {
            error "gds_xor.py printed '$line'"
        }
    }
    return $layers
}

# Two configurations differ where the cut sites D1, D2 and B of the
# header block differ: D1 and D2 are licons, B is mcons.
proc configurations_test::expect_cuts_only {cell} {
    expect [differences $cell] [dict create \
        "${cell}_s0 ${cell}_s1" {66/44 67/44} \
        "${cell}_s0 ${cell}_s2" {66/44 67/44} \
        "${cell}_s1 ${cell}_s2" 66/44]
}

test configurations_differ_only_in_cuts {
    configurations_test::expect_cuts_only pg_nand2_1
}

test configurations_nor2_differ_only_in_cuts {
    configurations_test::expect_cuts_only pg_nor2_1
}

test configurations_aoi21_differ_only_in_cuts {
    configurations_test::expect_cuts_only pg_aoi21_1
}

test configurations_oai21_differ_only_in_cuts {
    configurations_test::expect_cuts_only pg_oai21_1
}
