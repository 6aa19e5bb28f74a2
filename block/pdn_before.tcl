# Runs before the platform's power grid. pdngen lays the met1 followpins by
# row orientation, power on top of an R0 row, so a pgdbl row would put VDD
# on its top edge, which is a VGND rail. The pgdbl rows are therefore taken
# out while the grid is made and put back after it. global_connect skips
# dont_touch instances, so their marks are lifted for the same time.

namespace eval pdn_rows {
    variable rows {}
    variable kept {}
}

proc pdn_rows::hide {} {
    variable rows
    variable kept
    set block [ord::get_db_block]
    foreach row [$block getRows] {
        set site [$row getSite]
        if {[$site getName] ne "pgdbl"} {
            continue
        }
        lappend rows [list [$row getName] [$site getLib] [$site getName] {*}[$row getOrigin] \
            [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
        odb::dbRow_destroy $row
    }
    foreach inst [$block getInsts] {
        if {[$inst isDoNotTouch]} {
            lappend kept [$inst getName]
            $inst setDoNotTouch 0
        }
    }
    if {![llength $rows]} {
        error "pdn_before: the floorplan holds no pgdbl row"
    }
    puts "pdn_before: [llength $rows] pgdbl rows taken out, dont_touch lifted from [llength $kept] instances"
}

pdn_rows::hide
