# Placement of the logic rows at the contacted pitch, centred in the cell.

namespace eval place {
    variable least_sites 4
    # Licon, gate and licon.11 on each side. Where a gate has gates on both
    # sides its contact pad sits between two gate lines, and at 0.46 the
    # pad comes 0.24 from them, under our poly.2; such cells take 0.48.
    variable pitch 0.46
    variable inner_pitch 0.48
}

# A net that stands in one inner column of one row only joins two devices
# in series there and needs no contact.
proc place::contacted {row others} {
    set all [concat $row $others]
    set last [expr {[llength $row] - 1}]
    set columns {}
    for {set column 0} {$column <= $last} {incr column 2} {
        set net [lindex $row $column]
        set inner [expr {$column > 0 && $column < $last}]
        if {$inner && $net ni {VGND VVDD Y} && [llength [lsearch -all -exact $all $net]] == 1} {
            continue
        }
        lappend columns [expr {$column / 2}]
    }
    return $columns
}

proc place::row_width {name kind devices} {
    set widths [lsort -unique -real [lmap {device terminals} $devices {dict get $terminals w}]]
    if {[llength $widths] != 1} {
        error "cell $name: row $kind: the devices differ in width ([join $widths {, }]); one row takes one width"
    }
    return [lindex $widths 0]
}

proc place::pitch {fingers} {
    variable pitch
    variable inner_pitch
    if {$fingers > 2} {
        return $inner_pitch
    }
    return $pitch
}

proc place::width {fingers pitch} {
    variable least_sites
    set diffusion [fet::diffusion_width $fingers $pitch]
    set sites [expr {int(ceil(($diffusion + 2 * $frame::edge_ndiff) / $frame::site - 1e-6))}]
    return [expr {max($sites, $least_sites) * $frame::site}]
}

# Draw both rows and the poly that joins each gate across the band.
proc place::logic {name body} {
    set rows [dict get $body rows]
    set upper [dict get $rows pmos]
    set lower [dict get $rows nmos]
    set fingers [expr {([llength $upper] - 1) / 2}]
    set nmos_width [row_width $name nmos [dict get $body nmos]]
    set pmos_width [row_width $name pmos [dict get $body pmos]]
    frame::check_stack $nmos_width $pmos_width $header::width
    set pitch [pitch $fingers]
    set width [width $fingers $pitch]
    set left [shape::snap [expr {($width - [fet::diffusion_width $fingers $pitch]) / 2.0}]]
    set nmos [fet::draw nfet_01v8 ${name}_nmos $left $frame::ndiff_bottom $nmos_width $fingers \
        [contacted $lower $upper] $pitch]
    set pmos [fet::draw pfet_01v8 ${name}_pmos $left $frame::pdiff_bottom $pmos_width $fingers \
        [contacted $upper $lower] $pitch]
    foreach gate [dict get $nmos gates] {
        shape::paint poly $gate $frame::ndiff_top [expr {$gate + $fet::length}] $frame::pdiff_bottom
    }
    return [dict create width $width pitch $pitch nmos $nmos pmos $pmos upper $upper lower $lower]
}
