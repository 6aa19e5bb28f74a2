# Puts back the pgdbl rows and the dont_touch marks that block/pdn_before.tcl
# took away for the power grid.

proc pdn_rows::restore {} {
    variable rows
    variable kept
    set block [ord::get_db_block]
    foreach row [lreverse $rows] {
        lassign $row name lib site x y orient direction count spacing
        odb::dbRow_create $block $name [$lib findSite $site] $x $y $orient $direction $count $spacing
    }
    foreach name $kept {
        [$block findInst $name] setDoNotTouch 1
    }
    puts "pdn_after: [llength $rows] pgdbl rows and [llength $kept] dont_touch marks put back"
}

pdn_rows::restore
