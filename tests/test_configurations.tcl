# Two configurations differ where the cut sites D1, D2 and B of the
# header block differ: D1 and D2 are licons, B is mcons.
test configurations_differ_only_in_cuts {
    built_gds
    set paths [lmap configuration {s0 s1 s2} {file join $root build gds pg_nand2_1_$configuration.gds}]
    lassign [python [run_folder configurations] [file join $root tests gds_xor.py] {*}$paths] status output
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
    expect $layers [dict create \
        {pg_nand2_1_s0 pg_nand2_1_s1} {66/44 67/44} \
        {pg_nand2_1_s0 pg_nand2_1_s2} {66/44 67/44} \
        {pg_nand2_1_s1 pg_nand2_1_s2} 66/44]
}
