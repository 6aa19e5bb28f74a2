# Placed databases of tests/cases/block_rows.v for the placement check, one
# per case, written into the current folder:
#   ROOT=. openroad -no_init -no_splash -exit tests/cases/block_rows_build.tcl
# The core holds 12 unithd rows and 6 pgdbl rows of 75 sites from
# (2.76, 2.72). low sits on the first site of the first pgdbl row (R0),
# high on the second pgdbl row (MX) and last on the last site of the third.

set platform [file join $env(FLOW_HOME) platforms sky130hd]
read_lef [file join $platform lef sky130_fd_sc_hd.tlef]
read_lef [file join $platform lef sky130_fd_sc_hd_merged.lef]
read_lef [file join $env(ROOT) lef vuvia_site.lef]
foreach configuration {s0 s1 s2} {
    read_lef [file join $env(ROOT) lef pg_nand2_1_$configuration.lef]
}
read_verilog [file join $env(ROOT) tests cases block_rows.v]
link_design block_rows
initialize_floorplan -die_area {0 0 40 40} -core_area {2.76 2.72 37.26 35.36} \
    -site unithd -additional_sites pgdbl
source [file join $platform make_tracks.tcl]

set block [ord::get_db_block]
proc place {name x y orient} {
    set instance [$::block findInst $name]
    $instance setOrient $orient
    $instance setLocation [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    $instance setPlacementStatus PLACED
}
proc moved {name dx dy file} {
    set instance [$::block findInst $name]
    lassign [$instance getLocation] x y
    $instance setLocation [expr {$x + $dx}] [expr {$y + $dy}]
    write_db $file
    $instance setLocation $x $y
}

place low 2.76 2.72 R0
place high 7.36 8.16 MX
place last 35.42 13.6 R0
write_db placed.odb

# One step past each limit
moved low 5 0 off_site.odb
moved last 460 0 past_end.odb
moved low 0 2720 moved.odb
[$block findInst high] setPlacementStatus NONE
write_db unplaced.odb
[$block findInst high] setPlacementStatus PLACED

# Grid as pdngen builds it over the pgdbl rows
add_global_connection -net VDD -pin_pattern {^VP(WR|B)$} -power
add_global_connection -net VSS -pin_pattern {^V(GND|NB)$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
pdngen
write_db pdngen_over_pgdbl.odb
pdngen -ripup

# Grid over the unithd rows alone, then the pgdbl rows again
set kept {}
foreach row [$block getRows] {
    lappend kept [list [$row getName] [$row getSite] {*}[$row getOrigin] [$row getOrient] \
        [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
}
write_db no_rows.odb
foreach row $kept {
    if {[[lindex $row 1] getName] eq "unithd"} {
        odb::dbRow_create $block {*}$row
    }
}
pdngen
foreach row $kept {
    if {[[lindex $row 1] getName] eq "pgdbl"} {
        odb::dbRow_create $block {*}$row
    }
}
write_db grid.odb
moved low 0 2720 grid_moved.odb
moved last 2300 0 grid_outside.odb

foreach name {low high last} {
    odb::dbInst_destroy [$block findInst $name]
}
write_db no_pg.odb
