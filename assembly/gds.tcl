# GDS of one built cell as Magic writes it:
#   CELL=pg_nand2_1_s1 INPUT=build/mag OUTPUT=build/gds magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc assembly/gds.tcl

if {[catch {
    foreach variable {CELL INPUT OUTPUT} {
        if {![info exists env($variable)]} {
            error "set $variable"
        }
    }
    file mkdir $env(OUTPUT)
    load [file join $env(INPUT) $env(CELL)]
    gds write [file join $env(OUTPUT) $env(CELL).gds]
} message]} {
    puts stderr "gds: $message"
    exit 1
}
quit -noprompt
