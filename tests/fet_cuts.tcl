# Run in Magic by tests/test_fet.tcl, which reads the "result" lines.
# The middle column of the W 0.65 device is left uncontacted. A width of
# 0.865 um would come out 0.87 um, since gencell centres the device.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach source {rules/relaxed.tcl pcells/shapes.tcl pcells/fet.tcl} {
    source [file join $root $source]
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
} message]} {
    puts "result error $message"
}
quit -noprompt
