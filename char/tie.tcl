# Characterises a tie cell at one corner:
#   tclsh char/tie.tcl CELL CORNER RESULT [-configuration signoff/vuvia.toml]
# Its output has no arc, so one deck gives the leakage, the pull-down
# resistance of the output and a power-up with the output loaded.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char characterise.tcl]

namespace eval tie {
    # Power-up: VPWR rises over this time, and the run goes on as long again twice.
    variable ramp 1e-6
    # Current pushed into the output for its resistance; the output moves by
    # a few millivolts, so the nMOS stays in its linear region.
    variable injected 1e-6
    # The output must end the power-up within this share of the supply.
    variable held 0.01
}

# The load of the twin's own output, at the corner.
proc tie::twin_load {corner twin output} {
    set cell [liberty::read_cell [char::kit_library $corner] $twin]
    set pin [lindex [liberty::children $cell pin $output] 0]
    if {$pin eq "" || ![liberty::has $pin max_capacitance]} {
        error "tie: the twin $twin has no max_capacitance on $output"
    }
    return [liberty::attribute $pin max_capacitance]
}

# The load is tied to VPWR: SLEEP pins are header gates over the VPWR
# well, which pull the output up while VPWR rises.
proc tie::deck {setup} {
    variable ramp
    variable injected
    set vdd [dict get $setup vdd]
    set output [string tolower [dict get $setup output]]
    set calls [lmap port [dict get $setup ports] {string tolower $port}]
    set lines [list "* [dict get $setup cell] at [dict get $setup corner]: leakage, output resistance and power-up" \
        ".include [dict get $setup models]" \
        ".include [dict get $setup netlist]" \
        ".options [dict get $setup options]" \
        ".temp [dict get $setup temp]" \
        "Xcell [join $calls] [dict get $setup cell]" \
        "Vvgnd vgnd 0 0" \
        "Vvpwr vpwr 0 DC $vdd PWL(0 0 $ramp $vdd)" \
        "Iinject 0 $output DC 0" \
        "Cload $output vpwr [dict get $setup load]p" \
        ".nodeset v($output)=0" \
        ".control" \
        "echo \"begin leakage\"" \
        "op" \
        "let current = -i(vvpwr)" \
        "let output = v($output)" \
        [deck::record leakage {current output}] \
        "destroy all" \
        "echo \"begin resistance\"" \
        "alter iinject dc = $injected" \
        "op" \
        "let loaded = v($output)" \
        [deck::record resistance {loaded}] \
        "destroy all" \
        "alter iinject dc = 0" \
        "echo \"begin power-up\"" \
        "tran [expr {$ramp / 1000}] [expr {3 * $ramp}]" \
        "meas tran peak max v($output)" \
        "meas tran final find v($output) at=[expr {3 * $ramp}]" \
        "meas tran supplied when v(vpwr)=[expr {0.9 * $vdd}] rise=1" \
        "if peak > [expr {0.1 * $vdd}]" \
        "meas tran low when v($output)=[expr {0.1 * $vdd}] fall=last" \
        "else" \
        "let low = 0" \
        "end" \
        [deck::record power-up {peak final low supplied}] \
        "echo \"end of deck\"" \
        "quit" \
        ".endc" \
        ".end"]
    return [join $lines \n]\n
}

# Figures of the records, in the Liberty's units: nW, kohm, pF, V and ns.
# low is when the output last falls under 10 % of the supply, supplied
# when VPWR reaches 90 %, both from the start of the ramp. The load counts
# as driven only when low comes first. The resistance takes the operating
# point's output away from the output under the pushed current.
proc tie::figures {setup records where} {
    variable held
    variable injected
    set vdd [dict get $setup vdd]
    foreach {label keys} {leakage {current output} resistance loaded power-up {peak final low supplied}} {
        if {![dict exists $records $label]} {
            error "tie $where: no $label record"
        }
        foreach key $keys {
            if {![dict exists $records $label $key]} {
                error "tie $where: the $label record has no $key"
            }
        }
    }
    set output [dict get $records leakage output]
    if {abs($output) > $held * $vdd} {
        error "tie $where: the output sits at [format %.3g $output] V in the operating point"
    }
    set final [dict get $records power-up final]
    if {abs($final) > $held * $vdd} {
        error "tie $where: the output ends the power-up at [format %.3g $final] V with [dict get $setup load] pF"
    }
    # Both FETs are on with no voltage across them, and the models give no
    # junction under bias, so the current is gmin's and only its bound is a figure.
    set current [dict get $records leakage current]
    if {![regexp {gmin=(\S+)} [dict get $setup options] -> gmin]} {
        error "tie $where: the options '[dict get $setup options]' give no gmin"
    }
    set resolution [expr {10 * $gmin * $vdd}]
    if {abs($current) < $resolution} {
        set current 0
    } elseif {$current < 0} {
        error "tie $where: the cell returns [format %.3g [expr {-$current}]] A into VPWR"
    }
    set low [dict get $records power-up low]
    set supplied [dict get $records power-up supplied]
    if {$low >= $supplied} {
        error "tie $where: with [dict get $setup load] pF the output is still above 10 % of the supply when VPWR reaches 90 %"
    }
    set resistance [expr {([dict get $records resistance loaded] - $output) / $injected}]
    if {$resistance <= 0} {
        error "tie $where: the output resistance is [format %.3g $resistance] ohm"
    }
    return [dict create \
        leakage [expr {$current * $vdd * 1e9}] \
        leakage_resolution [expr {$resolution * $vdd * 1e9}] \
        resistance [expr {$resistance / 1e3}] \
        load [dict get $setup load] \
        peak [dict get $records power-up peak] \
        low [expr {[dict get $records power-up low] * 1e9}] \
        supplied [expr {[dict get $records power-up supplied] * 1e9}]]
}

proc tie::main {arguments} {
    global root env
    if {[llength $arguments] != 3 && [llength $arguments] != 5} {
        error "usage: tclsh char/tie.tcl CELL CORNER RESULT \[-configuration FILE\]"
    }
    lassign $arguments cell corner_name result option path
    if {$option ni {"" -configuration}} {
        error "tie: unknown option $option"
    }
    lassign [describe::load [file join $root cells $cell.tcl]] name body kind
    if {$kind ne "tie"} {
        error "tie: $cell is no tie cell; char/characterise.tcl characterises gates"
    }
    lassign [char::configuration $root $corner_name $path] corner options
    set output [dict get $body output]
    set netlist [file join $root build extracted $cell.spice]
    set ports [char::ports $netlist $cell]
    if {[lsort $ports] ne [lsort [list VGND VPWR $output]]} {
        error "tie: $netlist gives the ports $ports, not VGND VPWR $output"
    }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set folder [file rootname [file normalize $result]]
    file delete -force $folder
    file mkdir $folder
    set models [file join $folder models.spice]
    char::models [file join $env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice] \
        [dict get $corner process] [char::devices $netlist $cell] $models
    set setup [dict create cell $cell corner $corner_name vdd [dict get $corner vdd] \
        temp [dict get $corner temp] models $models netlist $netlist ports $ports \
        options $options output $output \
        load [twin_load $corner [dict get $body twin] $output]]
    set file [open [file join $folder deck.sp] w]
    puts -nonewline $file [deck $setup]
    close $file
    set where "$cell at $corner_name"
    set log [char::simulate $folder $where]
    set figures [figures $setup [parse::log $log $where] $where]
    set file [open $result w]
    puts $file "# Characterisation of $cell at $corner_name, written by char/tie.tcl from $log"
    foreach {key value} [list cell $cell kind tie function_name [regsub {_[0-9]+$} $cell {}] \
            corner $corner output $output twin [dict get $body twin]] {
        puts $file [list $key $value]
    }
    dict for {key value} $figures {
        puts $file [list $key $value]
    }
    close $file
}

if {[info exists argv0] && [file tail $argv0] eq "tie.tcl"} {
    if {[catch {tie::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
