# Run in Magic by tests/test_via.tcl, which reads the "result" lines.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach source {rules/relaxed.tcl pcells/shapes.tcl pcells/via.tcl} {
    source [file join $root $source]
}

if {[catch {
    load via_cuts
    lassign [via::stack mcon 0 0 2 y] tiles upper
    puts "result mcon_upper $upper"
    lassign [via::stack via1 2 0 2 x] tiles upper
    puts "result via1_upper $upper"
    gds write via_cuts.gds
    if {[catch {via::stack mcon 0 3 1 y} message]} {
        puts "result refused $message"
    } else {
        puts "result accepted one cut"
    }
} message]} {
    puts "result error $message"
}
quit -noprompt
