source [file join $root char liberty.tcl]

namespace eval leakage_test {
    # Sleep leakage moves by less than this share when gmin drops a thousandfold.
    variable gmin_share 0.10
    # The hand check of sleep leakage lands within this factor, which a factor of 2 misses.
    variable hand_factor 1.5
    # The junction formula lands this close to the simulator's own junction current.
    variable junction_factor 1.1
    # The kit's models_global sets scale 1u, so instance sizes are in um.
    variable scale 1e-6
}

proc leakage_test::case {name} {
    return [file join $::root tests cases $name]
}

proc leakage_test::result {path} {
    return [results::read $path {inputs leakage}]
}

# Leakage states of CELL at tt from the harness, written to FOLDER/NAME.tcl.
proc leakage_test::harness {folder cell name args} {
    set path [file join $folder $name.tcl]
    lassign [run $::root [info nameofexecutable] [file join $::root char characterise.tcl] \
        $cell tt $path -tasks leakage {*}$args] status output
    if {$status != 0} {
        error "characterise.tcl $cell $name exited with $status: [one_line $output]"
    }
    return [result $path]
}

proc leakage_test::number {entry key where} {
    if {![dict exists $entry $key]} {
        error "$where has no $key"
    }
    set value [dict get $entry $key]
    if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
        error "$where has the $key '$value', which is no number"
    }
    return $value
}

# The entries of the states with SLEEP high, by name, e.g. A0B1.
proc leakage_test::sleeping {result} {
    set inputs [dict get $result inputs]
    set states [dict create]
    foreach entry [dict get $result leakage] {
        if {[catch {dict get $entry state} state] || [catch {dict get $state SLEEP} sleep]} {
            error "the leakage entry '$entry' has no state with SLEEP"
        }
        if {!$sleep} {
            continue
        }
        set name ""
        foreach pin $inputs {
            if {![dict exists $state $pin]} {
                error "the state '$state' has no $pin"
            }
            append name $pin [dict get $state $pin]
        }
        if {[dict exists $states $name]} {
            error "the state $name comes twice"
        }
        dict set states $name $entry
    }
    set count [expr {1 << [llength $inputs]}]
    if {[dict size $states] != $count} {
        error "[dict size $states] states with SLEEP high, not $count"
    }
    return [lsort -stride 2 -index 0 $states]
}

# Power in nW of each state with SLEEP high and of their mean.
proc leakage_test::asleep {result} {
    set powers [dict create]
    set sum 0.0
    dict for {name entry} [sleeping $result] {
        set power [number $entry power "the state $name"]
        dict set powers $name $power
        set sum [expr {$sum + $power}]
    }
    dict set powers mean [expr {$sum / [dict size $powers]}]
    return $powers
}

# Writes to PATH the configuration at SOURCE with its gmin divided by
# DIVISOR, and returns the configured and the new gmin.
proc leakage_test::gmin_copy {source path divisor} {
    set configuration [toml::read $source]
    if {![dict exists $configuration spice options]} {
        error "$source has no \[spice\] options"
    }
    set options [dict get $configuration spice options]
    if {![regexp {(?:^|\s)gmin=(\S+)} $options -> gmin] || ![string is double -strict $gmin] || $gmin <= 0} {
        error "$source sets no gmin in its \[spice\] options '$options'"
    }
    set lower [format %.6g [expr {$gmin / $divisor}]]
    set file [open $source]
    set lines [split [read $file] \n]
    close $file
    set table ""
    set changed 0
    set copy [list "# signoff/vuvia.toml with gmin $lower, written by tests/test_leakage.tcl"]
    foreach line $lines {
        if {[regexp {^\s*\[\[?\s*([A-Za-z0-9_.-]+)\s*\]\]?\s*(#.*)?$} $line -> name]} {
            set table $name
        } elseif {$table eq "spice" && [regexp {^\s*options\s*=} $line]} {
            if {![regsub {(["\s])gmin=[^\s"]+} $line "\\1gmin=$lower" line]} {
                error "$source: the \[spice\] options line '$line' holds no gmin to change"
            }
            incr changed
        }
        lappend copy $line
    }
    if {$changed != 1} {
        error "$source: $changed \[spice\] options lines changed, not one"
    }
    set file [open $path w]
    puts -nonewline $file [join $copy \n]
    close $file
    set written [toml::read $path]
    regsub {(^|\s)gmin=\S+} $options "\\1gmin=$lower" expected
    expect [dict get $written spice options] $expected
    dict set written spice options $options
    expect $written $configuration
    return [list $gmin $lower]
}

# Index and share of the value in AFTER that moved most from BEFORE.
proc leakage_test::worst_change {before after} {
    if {![llength $before] || [llength $before] != [llength $after]} {
        error "[llength $before] values before and [llength $after] after"
    }
    set worst -1
    set share 0
    set index 0
    foreach first $before second $after {
        foreach value [list $first $second] {
            if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                error "'$value' is no number"
            }
        }
        if {$first <= 0} {
            error "the value before, $first, is not above zero"
        }
        set moved [expr {abs(double($second) - $first) / $first}]
        if {$worst < 0 || $moved > $share} {
            set worst $index
            set share $moved
        }
        incr index
    }
    return [list $worst $share]
}

# Fails unless every value moves by less than LIMIT as a share; returns the
# worst label and share.
proc leakage_test::unmoved {labels before after limit} {
    if {[llength $labels] != [llength $before]} {
        error "[llength $labels] labels for [llength $before] values"
    }
    lassign [worst_change $before $after] index share
    set label [lindex $labels $index]
    if {$share >= $limit} {
        error "$label moves by [format %.3g [expr {$share * 100}]] % ([lindex $before $index] to [lindex $after $index]), not below [expr {$limit * 100}] %"
    }
    return [list $label $share]
}

# Fails unless MEASURED lies within FACTOR of EXPECTED either way; returns
# their ratio.
proc leakage_test::within_factor {measured expected factor what} {
    foreach value [list $measured $expected] {
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value] || $value <= 0} {
            error "$what: '$value' is no current above zero"
        }
    }
    set ratio [expr {double($measured) / $expected}]
    if {$ratio >= $factor || $ratio <= 1.0 / $factor} {
        error "$what: [format %.4g $measured] against [format %.4g $expected] calculated, [format %.3g $ratio] times, outside a factor of $factor"
    }
    return $ratio
}

# Transistors of an extracted netlist: name, nets d g s b in lower case,
# model and sizes.
proc leakage_test::devices {path} {
    if {![file readable $path]} {
        error "no extracted netlist $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set devices {}
    foreach line $lines {
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6} {
            error "$path: '$line' is no transistor"
        }
        lassign $words name d g s b model
        set device [dict create name $name d [string tolower $d] g [string tolower $g] \
            s [string tolower $s] b [string tolower $b] model $model]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value] || ![string is double -strict $value]} {
                error "$path: '$word' of $name is no size"
            }
            dict set device [string tolower $key] $value
        }
        foreach key {w l ad pd as ps} {
            if {![dict exists $device $key]} {
                error "$path: $name has no $key"
            }
        }
        lappend devices $device
    }
    if {![llength $devices]} {
        error "$path holds no transistor"
    }
    return $devices
}

# The one header that is deployed: its gate on SLEEP and a diffusion on VVDD.
proc leakage_test::header {devices path} {
    set found {}
    foreach device $devices {
        if {[string match *pfet* [dict get $device model]] && [dict get $device g] eq "sleep"
            && "vvdd" in [list [dict get $device d] [dict get $device s]]} {
            lappend found $device
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] headers on VVDD, not one"
    }
    set header [lindex $found 0]
    set other [expr {[dict get $header d] eq "vvdd" ? [dict get $header s] : [dict get $header d]}]
    if {$other ne "vpwr" || [dict get $header b] ne "vpb"} {
        error "$path: the header [dict get $header name] joins VVDD to $other with its body on [dict get $header b]"
    }
    return $header
}

# The p+ diffusions on NET of every pFET but SKIP: model, width, area, perimeter.
proc leakage_test::diffusions {devices net skip} {
    set found {}
    foreach device $devices {
        if {![string match *pfet* [dict get $device model]] || [dict get $device name] eq $skip} {
            continue
        }
        if {[dict get $device b] ne "vpb"} {
            error "the pFET [dict get $device name] has its body on [dict get $device b]"
        }
        foreach side {d s} area {ad as} perimeter {pd ps} {
            if {[dict get $device $side] eq $net} {
                lappend found [dict create device [dict get $device name] model [dict get $device model] \
                    w [dict get $device w] l [dict get $device l] \
                    area [dict get $device $area] perimeter [dict get $device $perimeter]]
            }
        }
    }
    if {![llength $found]} {
        error "no pFET diffusion on $net"
    }
    return $found
}

# Parameters of the bin of subcircuit DEVICE in the model file PATH that holds
# W and L (um): min <= size < max, the standard binning rule.
proc leakage_test::model_bin {path device width length} {
    variable scale
    if {![file readable $path]} {
        error "no model file $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set start [lsearch -regexp $lines "^\\.subckt\\s+$device\\s"]
    if {$start < 0} {
        error "$path has no subcircuit $device"
    }
    set models {}
    set current ""
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp -nocase {^\s*\.ends} $line]} {
            break
        }
        if {[regexp -nocase {^\s*\.model\s+(\S+)} $line -> current]} {
            dict set models $current {}
        } elseif {$current ne "" && [regexp {^\+} $line]} {
            foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s=]+)} $line] {
                dict set models $current [string tolower $key] $value
            }
        }
    }
    set size [dict create l [expr {$length * $scale}] w [expr {$width * $scale}]]
    dict for {name parameters} $models {
        set inside 1
        foreach axis {l w} {
            foreach bound {min max} {
                if {![dict exists $parameters $axis$bound]} {
                    error "$path: the model $name has no $axis$bound"
                }
                set $bound [dict get $parameters $axis$bound]
            }
            set value [dict get $size $axis]
            set above [expr {$value > $min || abs($value - $min) <= 1e-9 * $min}]
            set below [expr {$value < $max && abs($value - $max) > 1e-9 * $max}]
            if {!($above && $below)} {
                set inside 0
            }
        }
        if {$inside} {
            dict set parameters name $name
            return $parameters
        }
    }
    error "$path: no bin of $device holds W $width L $length"
}

# The junction parameters of a bin as numbers, with BSIM4's defaults. Those
# the hand calculation has no term for must be absent.
proc leakage_test::junction_parameters {bin} {
    set name [dict get $bin name]
    foreach key {jsd jswd jswgd njd xtid jtss jtsd jtssws jtsswd jtsswgs jtsswgd} {
        if {[dict exists $bin $key]} {
            error "the model $name sets $key, which the hand calculation leaves out"
        }
    }
    set defaults [dict create jss 1e-4 jsws 0 jswgs 0 njs 1 xtis 3 tnom 27 diomod 1 permod 1 xw 0]
    set parameters [dict create name $name]
    foreach key {jss jsws jswgs njs xtis tnom diomod permod xw} {
        set value [expr {[dict exists $bin $key] ? [dict get $bin $key] : [dict get $defaults $key]}]
        if {![string is double -strict $value]} {
            error "the model $name gives $key as '$value', which is no number"
        }
        dict set parameters $key $value
    }
    # dwj defaults to dwc, which defaults to wint.
    foreach key {dwj dwc wint} {
        if {[dict exists $bin $key]} {
            set value [dict get $bin $key]
            if {![string is double -strict $value]} {
                error "the model $name gives $key as '$value', which is no number"
            }
            dict set parameters dwj $value
            break
        }
    }
    if {![dict exists $parameters dwj]} {
        dict set parameters dwj 0
    }
    if {[dict get $parameters diomod] != 1} {
        error "the model $name has diomod [dict get $parameters diomod]; the hand calculation is that of diomod 1"
    }
    return $parameters
}

# Reverse current of one p+ diffusion into the n-well at REVERSE volts and
# TEMP degrees C: BSIM4's saturation current of area, sidewall off the gate
# edge and gate edge, scaled from tnom by the band gap and xtis.
proc leakage_test::junction {parameters area perimeter width reverse temp} {
    variable scale
    dict with parameters {}
    set boltzmann 8.617087e-5
    set kelvin [expr {$temp + 273.15}]
    set nominal [expr {$tnom + 273.15}]
    set thermal [expr {$boltzmann * $kelvin}]
    set thermal_nominal [expr {$boltzmann * $nominal}]
    set gap [expr {1.16 - 7.02e-4 * $kelvin * $kelvin / ($kelvin + 1108.0)}]
    set gap_nominal [expr {1.16 - 7.02e-4 * $nominal * $nominal / ($nominal + 1108.0)}]
    set factor [expr {exp(($gap_nominal / $thermal_nominal - $gap / $thermal
        + $xtis * log($kelvin / $nominal)) / $njs)}]
    set edge [expr {($width + $xw) * $scale - 2 * $dwj}]
    set sidewall [expr {$perimeter * $scale}]
    if {$permod == 1} {
        set sidewall [expr {max($sidewall - $edge, 0.0)}]
    }
    set saturation [expr {($area * $scale * $scale * $jss + $sidewall * $jsws + $edge * $jswgs) * $factor}]
    return [expr {$saturation * (1.0 - exp(-$reverse / ($njs * $thermal)))}]
}

proc leakage_test::kit_models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    return [file join $env(PDK_ROOT) $pdk libs.tech combined continuous models_fet.spice]
}

# The header alone at each sleeping state's VVDD, gate, source and body at
# VDD: the current it drives into VVDD and its own VVDD junction current.
proc leakage_test::header_currents {folder models header vdd temp options states} {
    set name [dict get $header name]
    set model [dict get $header model]
    set side [expr {[dict get $header s] eq "vvdd" ? "s" : "d"}]
    set lines [list "* The header $name alone at each sleeping state's VVDD; written by tests/test_leakage.tcl" \
        ".include $models" ".temp $temp" ".option $options" "vdd vdd 0 $vdd"]
    set sizes [join [lmap key {w l ad pd as ps} {string cat $key = [dict get $header $key]}]]
    dict for {state entry} $states {
        set nodes [lmap terminal {d g s b} {
            expr {[dict get $header $terminal] eq "vvdd" ? "vvdd_$state" : "vdd"}
        }]
        lappend lines "x$state $nodes $model $sizes" \
            "v$state vvdd_$state 0 [number $entry vvdd "the state $state"]"
    }
    lappend lines ".control" "op"
    dict for {state entry} $states {
        lappend lines "let current = i(v$state)" "echo \"current $state = \$&current\"" \
            "let junction = abs(@m.x$state.m$model\[ib$side\])" "echo \"junction $state = \$&junction\""
    }
    lappend lines ".endc" ".end"
    set file [open [file join $folder header.sp] w]
    puts $file [join $lines \n]
    close $file
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1"
    close $file
    lassign [run $folder ngspice -b header.sp] status output
    set file [open [file join $folder header.log] w]
    puts $file $output
    close $file
    if {$status != 0 || [regexp -nocase {error} $output]} {
        error "ngspice header.sp failed; see [file join $folder header.log]"
    }
    set currents [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(current|junction) (\S+) = (\S+)$} [string trim $line] -> kind state value]} {
            dict set currents $state $kind $value
        }
    }
    dict for {state entry} $states {
        foreach kind {current junction} {
            if {![dict exists $currents $state $kind]} {
                error "ngspice printed no $kind of the state $state; see [file join $folder header.log]"
            }
        }
    }
    return $currents
}

# Sleep current of each sleeping state of pg_nand2_1_s1 at tt, simulated by
# the harness and summed from its parts. Run once. The header's current
# already holds its own VVDD junction, so only the other pFETs' VVDD
# diffusions are added to it.
proc leakage_test::hand {} {
    variable hand
    variable hand_folder
    if {[info exists hand]} {
        return $hand
    }
    set cell pg_nand2_1_s1
    set folder [run_folder leakage_hand]
    set hand_folder $folder
    set states [sleeping [harness $folder $cell harness]]
    lassign [char::configuration $::root tt] corner options
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set netlist [file join $::root build extracted $cell.spice]
    set devices [devices $netlist]
    set header [header $devices $netlist]
    set kit [kit_models]
    set parts [dict create vvdd [diffusions $devices vvdd [dict get $header name]] \
        y [diffusions $devices y [dict get $header name]]]
    set bins [dict create]
    foreach device [concat [list $header] [dict get $parts vvdd] [dict get $parts y]] {
        set key [list [dict get $device model] [dict get $device w] [dict get $device l]]
        if {![dict exists $bins $key]} {
            dict set bins $key [junction_parameters [model_bin $kit {*}$key]]
        }
    }
    set currents [header_currents $folder [file join $folder harness models.spice] $header \
        $vdd $temp $options $states]
    set hand [dict create]
    set lines [list "# Sleep current of $cell at tt summed from its parts, written by tests/test_leakage.tcl"]
    foreach {key parameters} $bins {
        lappend lines "# [lindex $key 0] W [lindex $key 1] L [lindex $key 2]: $parameters"
    }
    lappend lines "# state vvdd y simulated header junction_vvdd junction_y hand header_junction header_junction_by_hand"
    dict for {state entry} $states {
        set simulated [expr {[number $entry vpwr "the state $state"] + [number $entry vpb "the state $state"]}]
        set levels [dict create vvdd [number $entry vvdd "the state $state"] \
            y [number $entry output "the state $state"]]
        set record [dict create simulated $simulated header [dict get $currents $state current] \
            vvdd [dict get $levels vvdd] y [dict get $levels y]]
        set total [dict get $currents $state current]
        foreach net {vvdd y} {
            set sum 0.0
            foreach part [dict get $parts $net] {
                set parameters [dict get $bins [list [dict get $part model] [dict get $part w] [dict get $part l]]]
                set sum [expr {$sum + [junction $parameters [dict get $part area] [dict get $part perimeter] \
                    [dict get $part w] [expr {$vdd - [dict get $levels $net]}] $temp]}]
            }
            dict set record junction_$net $sum
            set total [expr {$total + $sum}]
        }
        dict set record hand $total
        set side [expr {[dict get $header s] eq "vvdd" ? "s" : "d"}]
        set parameters [dict get $bins [list [dict get $header model] [dict get $header w] [dict get $header l]]]
        dict set record header_junction [dict get $currents $state junction]
        dict set record header_junction_by_hand [junction $parameters [dict get $header a$side] \
            [dict get $header p$side] [dict get $header w] [expr {$vdd - [dict get $levels vvdd]}] $temp]
        dict set hand $state $record
        lappend lines [join [list $state {*}[lmap key {vvdd y simulated header junction_vvdd junction_y hand header_junction header_junction_by_hand} {
            format %.4g [dict get $record $key]
        }]]]
    }
    set file [open [file join $folder hand.txt] w]
    puts $file [join $lines \n]
    close $file
    return $hand
}

proc leakage_test::by_hand {state} {
    set hand [hand]
    if {![dict exists $hand $state]} {
        error "no sleeping state $state"
    }
    set record [dict get $hand $state]
    within_factor [dict get $record simulated] [dict get $record hand] $leakage_test::hand_factor \
        "sleep current of pg_nand2_1_s1 $state (header [format %.4g [dict get $record header]], junctions [format %.4g [dict get $record junction_vvdd]] and [format %.4g [dict get $record junction_y]])"
}

# Sleep leakage of S1 and S2 moves by less than 10 % in each state with
# SLEEP high and in their mean when gmin drops a thousandfold (R9).
test char_gmin {
    set folder [run_folder leakage_gmin]
    set copy [file join $folder vuvia_gmin.toml]
    lassign [leakage_test::gmin_copy [file join $root signoff vuvia.toml] $copy 1000] gmin lower
    set lines [list "# Sleep power in nW at gmin $gmin and $lower, written by tests/test_leakage.tcl"]
    set failures {}
    foreach cell {pg_nand2_1_s1 pg_nand2_1_s2} {
        set configured [leakage_test::asleep [leakage_test::harness $folder $cell ${cell}_configured]]
        set smaller [leakage_test::asleep [leakage_test::harness $folder $cell ${cell}_smaller -configuration $copy]]
        expect [dict keys $smaller] [dict keys $configured]
        dict for {state power} $configured {
            lappend lines "$cell $state $power [dict get $smaller $state]"
        }
        set labels [lmap state [dict keys $configured] {string cat $cell " " $state}]
        if {[catch {leakage_test::unmoved $labels [dict values $configured] [dict values $smaller] \
            $leakage_test::gmin_share} message]} {
            lappend failures $message
        }
    }
    set file [open [file join $folder changes.txt] w]
    puts $file [join $lines \n]
    close $file
    if {[llength $failures]} {
        error [join $failures "; "]
    }
}

test leakage_change_just_past_limit {
    leakage_test::unmoved {a} {1.0} {1.09} 0.10
    leakage_test::unmoved {a} {1.0} {0.91} 0.10
    refusal {leakage_test::unmoved {a} {1.0} {1.11} 0.10}
    refusal {leakage_test::unmoved {a} {1.0} {0.89} 0.10}
}

test leakage_change_worst_both_orders {
    expect [lindex [leakage_test::worst_change {1 1} {1.05 1.2}] 0] 1
    expect [lindex [leakage_test::worst_change {1 1} {1.2 1.05}] 0] 0
    expect [lindex [leakage_test::worst_change {2 1} {1 1.2}] 0] 0
    expect [lindex [leakage_test::worst_change {1 2} {1.2 1}] 0] 1
    expect [lindex [leakage_test::unmoved {a b} {1 1} {1.05 1.2} 0.25] 0] b
    expect [lindex [leakage_test::unmoved {a b} {1 1} {1.2 1.05} 0.25] 0] a
}

test leakage_change_refuses_garbled_values {
    refusal {leakage_test::worst_change {} {}}
    refusal {leakage_test::worst_change {1 1} {1}}
    refusal {leakage_test::worst_change {1} {abc}}
    refusal {leakage_test::worst_change {0} {1}}
    refusal {leakage_test::worst_change {nan} {1}}
    refusal {leakage_test::unmoved {a} {1 1} {1 1} 0.10}
}

test leakage_result_refuses_garbled_and_missing {
    refusal {leakage_test::result [leakage_test::case leakage_garbled.tcl]}
    refusal {leakage_test::result [leakage_test::case leakage_nothing_here.tcl]}
    refusal {leakage_test::asleep [leakage_test::result [leakage_test::case leakage_awake_only.tcl]]}
    refusal {leakage_test::asleep [leakage_test::result [leakage_test::case leakage_missing_power.tcl]]}
}

test leakage_gmin_copy_refuses_configuration_without_gmin {
    set folder [run_folder leakage_no_gmin]
    refusal {leakage_test::gmin_copy [leakage_test::case leakage_no_gmin.toml] [file join $folder copy.toml] 1000}
}

test leakage_factor_just_past_limit {
    leakage_test::within_factor 1.45 1.0 1.5 case
    leakage_test::within_factor 1.0 1.45 1.5 case
    refusal {leakage_test::within_factor 1.55 1.0 1.5 case}
    refusal {leakage_test::within_factor 1.0 1.55 1.5 case}
    refusal {leakage_test::within_factor 2.0 1.0 1.5 case}
    refusal {leakage_test::within_factor 0 1.0 1.5 case}
    refusal {leakage_test::within_factor abc 1.0 1.5 case}
}

test leakage_model_bin_edges {
    set path [leakage_test::case leakage_models.spice]
    expect [dict get [leakage_test::model_bin $path test_pfet 1.0 0.15] name] test_pfet_model.2
    expect [dict get [leakage_test::model_bin $path test_pfet 0.99 0.15] name] test_pfet_model.1
    refusal {leakage_test::model_bin $path test_pfet 3.0 0.15}
    refusal {leakage_test::model_bin $path test_pfet_nokit 1.0 0.15}
    refusal {leakage_test::junction_parameters [leakage_test::model_bin $path test_pfet_expression 1.0 0.15]}
    refusal {leakage_test::junction_parameters [leakage_test::model_bin $path test_pfet_tunnelling 1.0 0.15]}
}

test leakage_netlist_refuses_missing_header {
    set path [leakage_test::case leakage_no_header.spice]
    refusal {leakage_test::header [leakage_test::devices $path] $path}
}

test leakage_netlist_refuses_garbled_and_missing {
    refusal {leakage_test::devices [leakage_test::case leakage_garbled_netlist.spice]}
    refusal {leakage_test::devices [leakage_test::case leakage_nothing_here.spice]}
    refusal {leakage_test::model_bin [leakage_test::case leakage_nothing_here.spice] test_pfet 1.0 0.15}
}

# The header's operating point fails when ngspice lacks the models.
test leakage_header_op_refuses_missing_models {
    set folder [run_folder leakage_no_models]
    set path [leakage_test::case leakage_no_header.spice]
    set header [lindex [leakage_test::devices $path] 0]
    dict set header g sleep
    set states [dict create A0B0 [dict create vvdd 0.64]]
    refusal {leakage_test::header_currents $folder [file join $folder nothing_here.spice] $header 1.8 25 gmin=1e-18 $states}
}

# The junction formula of the hand check against ngspice's own junction
# current of the header's VVDD diffusion, at each sleeping state's VVDD.
test leakage_junction_by_hand {
    dict for {state record} [leakage_test::hand] {
        leakage_test::within_factor [dict get $record header_junction] [dict get $record header_junction_by_hand] \
            $leakage_test::junction_factor "junction current of the header's VVDD diffusion in $state"
    }
}

# Sleep leakage against the header's off current at the solved VVDD plus the
# junction current of the VVDD and Y diffusions into the n-well, by state
# ("vuvia-header: architecture", Characterisation).
test leakage_sleep_by_hand_A0B0 {
    leakage_test::by_hand A0B0
}

test leakage_sleep_by_hand_A0B1 {
    leakage_test::by_hand A0B1
}

test leakage_sleep_by_hand_A1B0 {
    leakage_test::by_hand A1B0
}

test leakage_sleep_by_hand_A1B1 {
    leakage_test::by_hand A1B1
}

namespace eval leakage_test {
    # The body current of a pFET matches its junction and GIDL parts this closely.
    variable body_share 0.01
    # ngspice's show cuts a field at this many characters.
    variable show_width 21
}

# The pFETs other than HEADER with a diffusion on VVDD or Y and their gate on
# an input at 1 in STATE: the devices whose gate-induced drain leakage the
# plan's hand sum leaves out.
proc leakage_test::gated_off {devices header inputs state} {
    set found {}
    foreach device $devices {
        if {![string match *pfet* [dict get $device model]] || [dict get $device name] eq [dict get $header name]} {
            continue
        }
        set nets [list [dict get $device d] [dict get $device s]]
        if {"vvdd" ni $nets && "y" ni $nets} {
            continue
        }
        foreach net $nets {
            if {$net ni {vvdd y}} {
                error "the pFET [dict get $device name] joins [join $nets " and "], and the hand check knows no level for $net"
            }
        }
        set index [lsearch -exact [lmap input $inputs {string tolower $input}] [dict get $device g]]
        if {$index < 0} {
            error "the pFET [dict get $device name] has its gate on [dict get $device g], which is no input of [join $inputs {, }]"
        }
        set pin [lindex $inputs $index]
        if {![dict exists $state $pin]} {
            error "the state '$state' has no $pin"
        }
        if {[dict get $state $pin] == 1} {
            lappend found $device
        }
    }
    return $found
}

# Deck of one pFET per device and state at the state's VVDD and Y, gate at
# VDD, body on a source of its own. Instances are numbered so that show
# prints their bin uncut. Returns the deck's lines and, by instance, the
# state and device.
proc leakage_test::gidl_deck {models vdd temp options states} {
    set lines [list "* Logic pFETs with their gate at VDD, alone at each sleeping state's VVDD and Y; written by tests/test_leakage.tcl" \
        ".include $models" ".temp $temp" ".option $options" "vdd vdd 0 $vdd"]
    set instances [dict create]
    set index 0
    dict for {state record} $states {
        set levels [dict create vvdd [dict get $record vvdd] y [dict get $record y]]
        foreach net {vvdd y} {
            lappend lines "v${net}_$state ${net}_$state 0 [dict get $levels $net]"
        }
        foreach device [dict get $record devices] {
            incr index
            set instance x$index
            set nodes [list [dict get $device d]_$state vdd [dict get $device s]_$state body$index]
            set sizes [join [lmap key {w l ad pd as ps} {string cat $key = [dict get $device $key]}]]
            lappend lines "$instance $nodes [dict get $device model] $sizes" "vbody$index body$index 0 $vdd"
            dict set instances $instance [dict create state $state device [dict get $device name] \
                model [dict get $device model]]
        }
    }
    lappend lines ".control" "op"
    dict for {instance entry} $instances {
        set path "@m.$instance.m[dict get $entry model]"
        lappend lines "echo \"instance $instance\"" "show m.$instance.m[dict get $entry model] : model"
        foreach part {igidl igisl ibd ibs} {
            lappend lines "let value = $path\[$part\]" "echo \"$part $instance = \$&value\""
        }
        lappend lines "let value = i(vbody[string range $instance 1 end])" "echo \"body $instance = \$&value\""
    }
    lappend lines ".endc" ".end"
    return [list $lines $instances]
}

# Bin and currents of each instance from the ngspice output of gidl_deck.
proc leakage_test::gidl_read {output instances} {
    variable show_width
    set read [dict create]
    set current ""
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^instance (\S+)$} $line -> current]} {
            continue
        }
        if {[regexp {^model\s+(\S+):(\S+)$} $line -> instance bin]} {
            if {$instance ne $current} {
                error "ngspice printed the bin of $instance under the instance '$current'"
            }
            if {[string length $instance:$bin] >= $show_width || ![regexp {^\S+\.\d+$} $bin]} {
                error "ngspice printed the bin of $instance as '$bin', which may be cut"
            }
            dict set read $instance bin $bin
        } elseif {[regexp {^(igidl|igisl|ibd|ibs|body) (\S+) = (\S+)$} $line -> part instance value]} {
            if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                error "ngspice printed the $part of $instance as '$value', which is no number"
            }
            dict set read $instance $part $value
        }
    }
    dict for {instance entry} $instances {
        foreach key {bin igidl igisl ibd ibs body} {
            if {![dict exists $read $instance $key]} {
                error "ngspice printed no $key of $instance ([dict get $entry device] in [dict get $entry state])"
            }
        }
    }
    return $read
}

# The gate-induced leakage of one device from its currents PARTS: that at
# both diffusions, igidl plus igisl, which flows from the body into VVDD and
# Y. The body current must equal that plus the junction currents ibd and
# ibs, so nothing else flows from VPB.
proc leakage_test::gidl {parts what} {
    variable body_share
    set gidl [expr {abs([dict get $parts igidl]) + abs([dict get $parts igisl])}]
    set sum [expr {$gidl + abs([dict get $parts ibd]) + abs([dict get $parts ibs])}]
    set body [expr {abs([dict get $parts body])}]
    if {$body <= 0 || abs($sum - $body) > $body_share * $body} {
        error "the body current of $what, [format %.4g $body], is not its GIDL and junction currents, [format %.4g $sum]"
    }
    return $gidl
}

# Runs gidl_deck in FOLDER and adds each device's GIDL to what it read.
proc leakage_test::gidl_currents {folder models vdd temp options states} {
    lassign [gidl_deck $models $vdd $temp $options $states] lines instances
    set file [open [file join $folder gidl.sp] w]
    puts $file [join $lines \n]
    close $file
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1"
    close $file
    lassign [run $folder ngspice -b gidl.sp] status output
    set file [open [file join $folder gidl.log] w]
    puts $file $output
    close $file
    if {$status != 0 || [regexp -nocase {error|no matching} $output]} {
        error "ngspice gidl.sp failed; see [file join $folder gidl.log]"
    }
    set read [gidl_read $output $instances]
    dict for {instance entry} $instances {
        dict set read $instance gidl [gidl [dict get $read $instance] \
            "[dict get $entry device] in [dict get $entry state]"]
        dict set read $instance state [dict get $entry state]
        dict set read $instance device [dict get $entry device]
    }
    return $read
}

# The plan's hand sum of each sleeping state of pg_nand2_1_s1 at tt plus the
# GIDL of the logic pFETs with their gate at VDD, from the harness run and
# models of leakage_test::hand. Run once. The header's own GIDL is already in
# its current, so only the logic pFETs' is added.
proc leakage_test::with_gidl {} {
    variable with_gidl
    variable hand_folder
    if {[info exists with_gidl]} {
        return $with_gidl
    }
    set cell pg_nand2_1_s1
    set hand [hand]
    set harness [file join $hand_folder harness]
    set result [result $harness.tcl]
    set states [sleeping $result]
    lassign [char::configuration $::root tt] corner options
    set netlist [file join $::root build extracted $cell.spice]
    set devices [devices $netlist]
    set header [header $devices $netlist]
    set records [dict create]
    dict for {state entry} $states {
        set record [dict get $hand $state]
        dict set record devices [gated_off $devices $header [dict get $result inputs] [dict get $entry state]]
        dict set records $state $record
    }
    set folder [run_folder leakage_gidl]
    set read [gidl_currents $folder [file join $harness models.spice] [dict get $corner vdd] \
        [dict get $corner temp] $options $records]
    set with_gidl [dict create]
    set lines [list "# Sleep current of $cell at tt summed from its parts with GIDL, written by tests/test_leakage.tcl" \
        "# state device bin igidl igisl ibd ibs body"]
    dict for {state record} $records {
        dict set record gidl 0.0
        dict set record bins {}
        dict for {instance parts} $read {
            if {[dict get $parts state] eq $state} {
                dict set record gidl [expr {[dict get $record gidl] + [dict get $parts gidl]}]
                dict lappend record bins [dict get $parts device] [dict get $parts bin]
                lappend lines [join [list $state [dict get $parts device] [dict get $parts bin] \
                    {*}[lmap key {igidl igisl ibd ibs body} {dict get $parts $key}]]]
            }
        }
        dict set record total [expr {[dict get $record hand] + [dict get $record gidl]}]
        dict set with_gidl $state $record
    }
    lappend lines "# state simulated hand gidl hand_with_gidl ratio"
    dict for {state record} $with_gidl {
        lappend lines [join [list $state {*}[lmap key {simulated hand gidl total} {format %.4g [dict get $record $key]}] \
            [format %.4g [expr {[dict get $record simulated] / [dict get $record total]}]]]]
    }
    set file [open [file join $folder hand.txt] w]
    puts $file [join $lines \n]
    close $file
    return $with_gidl
}

# Prints the bin ngspice used for each device, then checks the state.
proc leakage_test::by_hand_with_gidl {state} {
    set with_gidl [with_gidl]
    if {![dict exists $with_gidl $state]} {
        error "no sleeping state $state"
    }
    set record [dict get $with_gidl $state]
    if {![dict size [dict get $record bins]]} {
        puts "  $state: no logic pFET has its gate at VDD"
    }
    dict for {device bin} [dict get $record bins] {
        puts "  $state: ngspice takes $bin for $device"
    }
    within_factor [dict get $record simulated] [dict get $record total] $leakage_test::hand_factor \
        "sleep current of pg_nand2_1_s1 $state (plan's sum [format %.4g [dict get $record hand]], GIDL [format %.4g [dict get $record gidl]])"
}

test leakage_gidl_refuses_unknown_levels_and_gates {
    set header [dict create name X0]
    set stacked [dict create name X1 model sky130_fd_pr__pfet_01v8 d vvdd g a s n1 b vpb]
    set internal [dict create name X1 model sky130_fd_pr__pfet_01v8 d vvdd g n1 s y b vpb]
    set logic [dict create name X1 model sky130_fd_pr__pfet_01v8 d vvdd g a s y b vpb]
    refusal {leakage_test::gated_off [list $stacked] $header {A B} {A 1 B 1 SLEEP 1}}
    refusal {leakage_test::gated_off [list $internal] $header {A B} {A 1 B 1 SLEEP 1}}
    refusal {leakage_test::gated_off [list $logic] $header {B} {B 1 SLEEP 1}}
    refusal {leakage_test::gated_off [list $logic] $header {A B} {B 1 SLEEP 1}}
    expect [llength [leakage_test::gated_off [list $logic] $header {A B} {A 1 B 0 SLEEP 1}]] 1
    expect [llength [leakage_test::gated_off [list $logic] $header {A B} {A 0 B 1 SLEEP 1}]] 0
}

test leakage_gidl_body_just_past_limit {
    set parts [dict create igidl 4.0 igisl 3.0 ibd -2.0 ibs -1.0]
    expect [leakage_test::gidl [dict replace $parts body -10.09] case] 7.0
    expect [leakage_test::gidl [dict replace $parts body -9.91] case] 7.0
    refusal {leakage_test::gidl [dict replace $parts body -10.11] case}
    refusal {leakage_test::gidl [dict replace $parts body -9.89] case}
    refusal {leakage_test::gidl [dict replace $parts body 0] case}
}

test leakage_gidl_output_refuses_garbled_and_missing {
    set instances [dict create x1 [dict create state A1B0 device X1 model sky130_fd_pr__pfet_01v8]]
    foreach name {good cut_bin no_bin garbled_value other_instance} {
        set file [open [leakage_test::case leakage_gidl_$name.out]]
        dict set outputs $name [read $file]
        close $file
    }
    expect [dict get [leakage_test::gidl_read [dict get $outputs good] $instances] x1 bin] pshort_model.40
    set longest [string map {x1:pshort_model.40 x1:pshort_model_lv.4} [dict get $outputs good]]
    expect [dict get [leakage_test::gidl_read $longest $instances] x1 bin] pshort_model_lv.4
    foreach name {cut_bin no_bin garbled_value other_instance} {
        refusal {leakage_test::gidl_read [dict get $outputs $name] $instances}
    }
    refusal {leakage_test::gidl_read "" $instances}
}

test leakage_gidl_op_refuses_missing_models {
    set folder [run_folder leakage_gidl_no_models]
    set device [dict create name X1 model sky130_fd_pr__pfet_01v8 d vvdd g a s y b vpb \
        w 1 l 0.15 ad 0.3 pd 2.6 as 0.155 ps 1.31]
    set states [dict create A1B0 [dict create vvdd 0.56 y 0.56 devices [list $device]]]
    refusal {leakage_test::gidl_currents $folder [file join $folder nothing_here.spice] 1.8 25 gmin=1e-18 $states}
}

# The plan's hand sum plus the gate-induced drain leakage (GIDL) of each
# logic pFET whose gate is at VDD, from that pFET alone in ngspice at the
# state's VVDD and Y. Of its currents only igidl and igisl are added: its
# junction currents are already in the plan's sum, its channel current is
# fed by the header, and the header's op already holds the header's own
# GIDL. W = 1.0 of the logic pFETs sits on the edge between the
# pfet_01v8 bins pshort_model.32 (W from 1 um) and pshort_model.40 (W up to
# 1 um), which set different GIDL parameters. ngspice takes .40 where
# leakage_test::model_bin takes .32, so each test prints the bin ngspice took.
test leakage_sleep_by_hand_with_gidl_A0B0 {
    leakage_test::by_hand_with_gidl A0B0
}

test leakage_sleep_by_hand_with_gidl_A0B1 {
    leakage_test::by_hand_with_gidl A0B1
}

test leakage_sleep_by_hand_with_gidl_A1B0 {
    leakage_test::by_hand_with_gidl A1B0
}

test leakage_sleep_by_hand_with_gidl_A1B1 {
    leakage_test::by_hand_with_gidl A1B1
}
