# The deck that sets each pg cell beside its hd twin, written from the cell
# descriptions:
#   tclsh benches/hd_comparison.tcl benches/hd_comparison.sp cells/pg_nand2_1.tcl cells/pg_nor2_1.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]

namespace eval hd_comparison {
    variable generator benches/hd_comparison.tcl
    # The twins' ports, from the kit's netlist of its cells.
    variable kit_netlist libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable twin_ports {VGND VNB VPB VPWR Y}
}

# The port order of TWIN in the kit's netlist, which must hold the inputs
# of its function and hd's supplies and Y.
proc hd_comparison::kit_ports {twin inputs} {
    global env
    variable kit_netlist
    variable twin_ports
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set path [file join $env(PDK_ROOT) $pdk $kit_netlist]
    if {![file readable $path]} {
        error "no kit netlist $path"
    }
    set ports [char::ports $path $twin]
    if {[lsort $ports] ne [lsort [concat $inputs $twin_ports]]} {
        error "the twin $twin has the ports {$ports}, not the inputs {$inputs} with $twin_ports"
    }
    return $ports
}

# Nets of one instance in PORTS order. Inputs and SLEEP take the nets of
# LEVELS; the supplies and Y are the instance's own.
proc hd_comparison::connections {ports levels tag} {
    set nets [dict merge [dict create VGND 0 VNB 0 VPB vpb_$tag VPWR vpwr_$tag Y y_$tag] $levels]
    return [lmap port $ports {dict get $nets $port}]
}

proc hd_comparison::instance {cell ports levels tag} {
    return [list "x$tag [connections $ports $levels $tag] $cell" \
        "vpwr_$tag vpwr_$tag 0 {vdd}" \
        "vpb_$tag vpb_$tag 0 {vdd}"]
}

# A dict of a function's cells, the three configurations and the twin,
# each with its ports in order.
proc hd_comparison::cells {function} {
    dict with function {}
    set cells [dict create]
    foreach configuration {s0 s1 s2} {
        dict set cells ${name}_$configuration [label::order $inputs]
    }
    dict set cells $twin $twin_ports
    return $cells
}

# The instances that switch, one for each cell, pin and side state in
# which Y follows the pin. Each gives its cell, pin, Y's edge as the pin
# rises, its tag, the nets of its inputs and SLEEP, and the tags of the
# leakage instances in its states with the pin low and high.
proc hd_comparison::switching {function} {
    dict with function {}
    set found {}
    dict for {cell ports} [cells $function] {
        foreach pin $inputs {
            lassign [logic::sensitising $logic $inputs $pin] states edge
            set index 0
            foreach state $states {
                set levels [dict create $pin ramp SLEEP low]
                dict for {side value} $state {
                    dict set levels $side [expr {$value ? "high" : "low"}]
                }
                set low [leakage_tag $cell $inputs [dict merge $state [dict create $pin 0]]]
                set high [leakage_tag $cell $inputs [dict merge $state [dict create $pin 1]]]
                lappend found [dict create cell $cell ports $ports pin $pin edge $edge \
                    tag ${cell}_[string tolower $pin]_$index levels $levels low $low high $high]
                incr index
            }
        }
    }
    return $found
}

# The tag of the leakage instance of CELL in the input state STATE.
proc hd_comparison::leakage_tag {cell inputs state} {
    return ${cell}_[join [lmap pin $inputs {dict get $state $pin}] ""]
}

proc hd_comparison::instances {function} {
    dict with function {}
    set lines [list "" "* $name: one input on the ramp, side inputs sensitising"]
    foreach instance [switching $function] {
        dict with instance {}
        lappend lines {*}[instance $cell $ports $levels $tag] "cload_$tag y_$tag 0 1f"
    }
    lappend lines "" "* $name: each input state, for leakage"
    dict for {cell ports} [cells $function] {
        dict for {bits levels} [bench::states $inputs] {
            set nets [dict create SLEEP sleep]
            foreach pin $inputs level $levels {
                dict set nets $pin $level
            }
            lappend lines {*}[instance $cell $ports $nets ${cell}_$bits]
        }
    }
    return $lines
}

# The corners of the limits file, each with the values that the deck
# takes at that corner: the rail-to-rail time of the ramp at the twins'
# middle slew, each twin's middle load, and the least and greatest of
# those loads, which set the time step and the settling window.
proc hd_comparison::corners {functions} {
    set twins [dict create]
    foreach function $functions {
        dict set twins [dict get $function name] [dict get $function twin]
    }
    return [lmap corner [bench::grid_values [bench::corners $twins] {load_FUNCTION {load 3}} %.7g] {
        set slew ""
        dict for {name grid} [dict get $corner grids] {
            set middle [lindex $grid 0 3]
            if {$slew ne "" && $middle != $slew} {
                error "the twins' middle slews differ at [dict get $corner name]: $slew and $middle ns"
            }
            set slew $middle
        }
        set loads [dict values [dict get $corner values]]
        dict set corner values ramp [format %.7g [expr {$slew * 1e-9 / 0.6}]]
        dict set corner values least_load [tcl::mathfunc::min {*}$loads]
        dict set corner values greatest_load [tcl::mathfunc::max {*}$loads]
        set corner
    }]
}

# Each state's VPWR plus VPB current of each of CELLS, kept as KIND_TAG in
# the plot of the operating point, and the leakage figure, their mean, of
# those of FIGURES.
proc hd_comparison::leakage_figures {function kind cells figures} {
    dict with function {}
    set lines {}
    set states [dict keys [bench::states $inputs]]
    foreach cell $cells {
        set tags [lmap bits $states {format %s_%s $cell $bits}]
        lappend lines "foreach tag $tags" \
            "  let ${kind}_{\$tag} = -(i(vpwr_{\$tag}) + i(vpb_{\$tag}))" \
            "end"
        if {$cell in $figures} {
            lappend lines \
                "let ${cell}_leakage = ([join [lmap tag $tags {format %s_%s $kind $tag}] { + }]) / [llength $tags]" \
                "echo \"${cell}_leakage = \$&${cell}_leakage\""
        }
    }
    return $lines
}

# Delay, charges and settled levels of each instance whose Y moves in
# direction EDGE as its input rises.
proc hd_comparison::measures {tags edge} {
    set back [deck::opposite $edge]
    set first [expr {$edge eq "rise" ? "supply" : "0"}]
    set second [expr {$edge eq "rise" ? "0" : "supply"}]
    return [list "foreach tag $tags" \
        "  let current = -(i(vpwr_{\$tag}) + i(vpb_{\$tag}))" \
        "  meas tran charge_1_{\$tag} integ current from=0 to=\$&t2 > /dev/null" \
        "  meas tran charge_2_{\$tag} integ current from=\$&t2 to=\$&tend > /dev/null" \
        "  meas tran delay_1_{\$tag} trig v(ramp) val=\$&half rise=1 targ v(y_{\$tag}) val=\$&half $edge=1 > /dev/null" \
        "  meas tran delay_2_{\$tag} trig v(ramp) val=\$&half fall=1 targ v(y_{\$tag}) val=\$&half $back=1 > /dev/null" \
        "  meas tran level_0_{\$tag} find v(y_{\$tag}) at=0 > /dev/null" \
        "  meas tran level_1_{\$tag} find v(y_{\$tag}) at=\$&t2 > /dev/null" \
        "  meas tran level_2_{\$tag} find v(y_{\$tag}) at=\$&tend > /dev/null" \
        "  let unsettled = 1" \
        "  let unsettled = abs(level_0_{\$tag} - $second) gt settled or abs(level_1_{\$tag} - $first) gt settled or abs(level_2_{\$tag} - $second) gt settled" \
        "  if unsettled" \
        "    echo \"hd_comparison: Y of x{\$tag} has not settled in the window\"" \
        "    quit 1" \
        "  end" \
        "end"]
}

# Energy of each edge of one instance: charge from VPWR and VPB over its
# window times the supply, less the leakage of the states before and after
# its middle, less the load's C x VDD^2 where Y rises.
proc hd_comparison::energies {instance name} {
    dict with instance {}
    set charged [dict create rise " - load_$name * supply * supply" fall ""]
    set back [deck::opposite $edge]
    return [list \
        "let energy_1_$tag = supply * (charge_1_$tag - op2.awake_$low * middle_1 - op2.awake_$high * (t2 - middle_1))[dict get $charged $edge]" \
        "let energy_2_$tag = supply * (charge_2_$tag - op2.awake_$high * (middle_2 - t2) - op2.awake_$low * (tend - middle_2))[dict get $charged $back]"]
}

# Each cell's rise, fall, d and energy: for each input and edge the
# slowest side state, and its energy.
proc hd_comparison::timing_figures {function} {
    dict with function {}
    set instances [switching $function]
    set lines {}
    foreach cell [dict keys [cells $function]] {
        set picked {}
        foreach pin $inputs {
            set group {}
            foreach instance $instances {
                if {[dict get $instance cell] eq $cell && [dict get $instance pin] eq $pin} {
                    lappend group $instance
                }
            }
            set edge [dict get [lindex $group 0] edge]
            foreach number {1 2} direction [list $edge [deck::opposite $edge]] {
                set figure ${cell}_[string tolower $pin]_$direction
                set tag [dict get [lindex $group 0] tag]
                lappend lines "let $figure = delay_${number}_$tag" "let ${figure}_energy = energy_${number}_$tag"
                foreach instance [lrange $group 1 end] {
                    set tag [dict get $instance tag]
                    lappend lines "if delay_${number}_$tag > $figure" \
                        "  let $figure = delay_${number}_$tag" \
                        "  let ${figure}_energy = energy_${number}_$tag" \
                        "end"
                }
                dict lappend picked $direction $figure
            }
        }
        set count [llength $inputs]
        foreach direction {rise fall} {
            lappend lines "let ${cell}_$direction = ([join [dict get $picked $direction] { + }]) / $count"
        }
        set energies [lmap figure [concat {*}[dict values $picked]] {format %s_energy $figure}]
        lappend lines "let ${cell}_d = (${cell}_rise + ${cell}_fall) / 2" \
            "let ${cell}_energy = ([join $energies { + }]) / [llength $energies]"
        foreach kind {d rise fall energy} {
            lappend lines "echo \"${cell}_$kind = \$&${cell}_$kind\""
        }
    }
    return $lines
}

proc hd_comparison::deck {descriptions} {
    variable generator
    set functions {}
    set twins [dict create]
    dict for {name body} [bench::functions $descriptions] {
        set twin [dict get $body twin]
        if {[dict exists $twins $twin]} {
            error "$name and [dict get $twins $twin] have the same twin $twin, whose figures would be printed twice"
        }
        dict set twins $twin $name
        set inputs [dict get $body inputs]
        lappend functions [dict create name $name inputs $inputs logic [dict get $body function] \
            twin $twin twin_ports [kit_ports $twin $inputs]]
    }
    set corners [corners $functions]

    # Instances
    set lines [list [bench::title "hd comparison of the pg cells and their hd twins at the twins' middle slew and load" $generator $descriptions] "" \
        "* Every instance has its own VPWR and VPB sources, so that every current" \
        "* is read on its own. SLEEP is low where a cell switches, and the" \
        "* twins' ports are in the kit's order."]
    foreach function $functions {
        lappend lines {*}[instances $function]
    }
    lappend lines "" "vhigh high 0 {vdd}" "vlow low 0 0" "vsleep sleep 0 {vdd}" "vramp ramp 0 pwl(0 0 1 0)" ""

    # Corner
    lappend lines ".control" \
        "* The twins' middle slew and loads, from the kit's Liberty of each" \
        "* corner of the limits file, which the supply tells apart." \
        {*}[bench::corner_branches $corners vhigh hd_comparison let]

    # Edge times
    lappend lines "" \
        "* The edge times of char/deck.tcl at the largest of the loads, and its" \
        "* step at the least." \
        "let step = $deck::step_share * (ramp + $deck::step_resistance * least_load)" \
        "let settle = $deck::settle_base + 2 * ramp + $deck::settle_resistance * greatest_load" \
        "let t0 = $deck::start" \
        "let t1 = t0 + ramp" \
        "let t2 = t0 + settle" \
        "let t3 = t2 + ramp" \
        "let tend = t2 + settle" \
        "let stop = 1.001 * tend" \
        "let middle_1 = t0 + ramp / 2" \
        "let middle_2 = t2 + ramp / 2" \
        "let half = 0.5 * supply" \
        "let settled = $char::settled * supply"

    # Leakage
    lappend lines "" \
        "* Leakage asleep, in the plot op1, for S1 and S2" "op"
    foreach function $functions {
        set name [dict get $function name]
        set switched [list ${name}_s1 ${name}_s2]
        lappend lines {*}[leakage_figures $function asleep $switched $switched]
    }
    lappend lines "" \
        "* Leakage awake, in the plot op2, for S0 and the twins and for the" \
        "* energies of all" "alter vsleep dc = 0" "op"
    foreach function $functions {
        set name [dict get $function name]
        lappend lines {*}[leakage_figures $function awake [dict keys [cells $function]] \
            [list ${name}_s0 [dict get $function twin]]]
    }

    # Transient
    lappend lines "" \
        "* One transient, in which the ramp rises at t0 and falls at t2. meas" \
        "* prints \"name = value\" with more words after it, which the bench's" \
        "* reader refuses, so its output goes to /dev/null. A Y that has not" \
        "* settled ends the run. unsettled is set first, so that a check that" \
        "* cannot be evaluated ends it too." \
        "alter @vramp\[pwl\] = \[ 0 0 \$&t0 0 \$&t1 \$&supply \$&t2 \$&supply \$&t3 0 \]"
    foreach function $functions {
        set name [dict get $function name]
        set tags [lmap instance [switching $function] {dict get $instance tag}]
        lappend lines "foreach tag $tags" "  alter cload_{\$tag} capacitance = \$&load_$name" "end"
    }
    lappend lines "tran \$&step \$&stop 0 \$&step"
    foreach function $functions {
        set tags [dict create]
        foreach instance [switching $function] {
            dict lappend tags [dict get $instance edge] [dict get $instance tag]
        }
        dict for {edge group} $tags {
            lappend lines {*}[measures $group $edge]
        }
    }

    # Figures
    lappend lines "" \
        "* Energies, with the awake leakage of the plot op2"
    foreach function $functions {
        foreach instance [switching $function] {
            lappend lines {*}[energies $instance [dict get $function name]]
        }
    }
    lappend lines "" \
        "* Each cell's rise and fall are the means over its inputs of the slowest" \
        "* side state's delay, d their mean, and its energy the mean over inputs" \
        "* and edges of those states' energies."
    foreach function $functions {
        lappend lines {*}[timing_figures $function]
    }
    lappend lines ".endc"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file tail $argv0] eq "hd_comparison.tcl"} {
    bench::main hd_comparison $argv
}
