# Magic batch script of the fet test: draws an nfet of W 0.65 with its middle
# column uncontacted, writes its GDS, then tries W 0.64. Prints "result" lines.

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
} message]} {
    puts "result error $message"
}
quit -noprompt
