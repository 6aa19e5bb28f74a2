# Run in Magic by tests/test_fet.tcl, which reads the "result" lines.
# The middle column of the W 0.65 device is left uncontacted. A width of
# 0.865 um would come out 0.87 um, since gencell centres the device. The
# fet::row cases are drawn in a cell of their own after the GDS is written,
# each 2.5 um above the last.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach source {rules/relaxed.tcl pcells/shapes.tcl pcells/fet.tcl} {
    source [file join $root $source]
}

# Height in um of the diffusion in a strip 0.01 wide about x, between y1
# and y2, with the scale read back from the box.
proc height {layers x y1 y2} {
    box [shape::um [expr {$x - 0.005}]] [shape::um $y1] [shape::um [expr {$x + 0.005}]] [shape::um $y2]
    lassign [box values] - bottom - top
    set units [expr {($top - $bottom) / ($y2 - $y1)}]
    select clear
    select area $layers
    lassign [select bbox] - bottom - top
    select clear
    return [format %.3f [expr {($top - $bottom) / $units}]]
}

if {[catch {
    load fet_cuts
    set drawn [fet::draw nfet_01v8 MN_wide 0 0 0.65 2 {0 2} 0.46]
    puts "result columns [dict get $drawn columns]"
    gds write fet_cuts.gds
    if {[catch {fet::draw nfet_01v8 MN_narrow 0 2 0.64 2 {0 2} 0.46} message]} {
        puts "result refused $message"
    } else {
        puts "result accepted MN_narrow"
    }
    if {[catch {fet::draw pfet_01v8_hvt MH_off_grid 0 4 0.865 2 {0 1 2} 0.46} message]} {
        puts "result off_grid $message"
    } else {
        puts "result accepted MH_off_grid"
    }

    load fet_rows
    set y 0
    foreach {case device columns gates widths contacted} {
        licon11_left_past  nfet_01v8 {0.3 0.8}  {0.45}  {0.65} {0 1}
        licon11_left_at    nfet_01v8 {0.3 0.8}  {0.455} {0.65} {0 1}
        licon11_right_past nfet_01v8 {0.3 0.8}  {0.5}   {0.65} {0 1}
        licon11_right_at   nfet_01v8 {0.3 0.8}  {0.495} {0.65} {0 1}
        licon11_uncontacted nfet_01v8 {0.3 0.8} {0.45}  {0.65} {1}
        poly4_wider_second_past nfet_01v8 {0.3 0.835 1.37} {0.5 1.015} {0.65 1.0} {0 1 2}
        poly4_wider_second_at   nfet_01v8 {0.3 0.835 1.37} {0.5 1.02}  {0.65 1.0} {0 1 2}
        poly4_wider_first_past  nfet_01v8 {0.3 0.835 1.37} {0.5 1.015} {1.0 0.65} {0 1 2}
        poly4_wider_first_at    nfet_01v8 {0.3 0.835 1.37} {0.5 1.02}  {1.0 0.65} {0 1 2}
        narrow_past        nfet_01v8 {0.3 0.76} {0.455} {0.64} {0 1}
        narrow_at          nfet_01v8 {0.3 0.76} {0.455} {0.65} {0 1}
        narrow_second      nfet_01v8 {0.3 0.76 1.3} {0.455 0.98} {1.0 0.64} {0 1}
        narrow_first       nfet_01v8 {0.3 0.76 1.3} {0.455 0.98} {0.64 1.0} {1 2}
        poly2_past         nfet_01v8 {0.3 0.7 1.3} {0.455 0.85}  {0.65 0.65} {0 2}
        poly2_at           nfet_01v8 {0.3 0.7 1.3} {0.455 0.855} {0.65 0.65} {0 2}
    } {
        if {[catch {fet::row $device MR_$case $columns $gates $widths $y $contacted} message]} {
            puts "result $case refused $message"
        } else {
            puts "result $case accepted"
        }
        set y [expr {$y + 2.5}]
    }

    # Diffusion through each column centre of a row with a width step, and
    # either side of 1.045, where the wider finger starts poly.7 left of its
    # gate at 1.315
    set row [fet::row pfet_01v8 MR_step {0.47 1.02 1.76 2.29} {0.67 1.315 1.95} {0.7 1.0 1.0} $y {0 1 3}]
    puts "result step_returned [dict get $row widths]"
    set drawn [lmap x [dict get $row columns] {height pdiff,pdc $x [expr {$y - 0.5}] [expr {$y + 1.5}]}]
    puts "result step_drawn $drawn"
    set step [lmap x {1.04 1.05} {height pdiff,pdc $x [expr {$y - 0.5}] [expr {$y + 1.5}]}]
    puts "result step_edge $step"
} message]} {
    puts "result error $message"
}
quit -noprompt
