# The leakage deck of the specification's rows, written from the cell
# descriptions:
#   tclsh benches/leakage.tcl benches/leakage.sp cells/pg_nand2_1.tcl cells/pg_nor2_1.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]

namespace eval leakage {
    variable generator benches/leakage.tcl
}

proc leakage::instances {name inputs} {
    set lines [list "" "* $name"]
    foreach configuration {s0 s1 s2} {
        dict for {state levels} [bench::states $inputs] {
            set tag ${name}_${configuration}_$state
            set nets [dict create SLEEP sleep VGND 0 VNB 0 VPB vpb_$tag VPWR vpwr_$tag Y y_$tag]
            lappend lines "x$tag [bench::connections $inputs $levels $nets] ${name}_$configuration" \
                "vpwr_$tag vpwr_$tag 0 {vdd}" \
                "vpb_$tag vpb_$tag 0 {vdd}"
        }
    }
    return $lines
}

# The lines of TEMPLATE for one function and its input states.
proc leakage::fill {template name inputs} {
    set states [bench::states $inputs]
    return [split [string map [list FUNCTION $name STATES [dict keys $states] COUNT [dict size $states]] $template] \n]
}

proc leakage::asleep {name inputs} {
    return [fill {
* FUNCTION
foreach configuration s0 s1 s2
  let sum = 0
  foreach state STATES
    let sum = sum - i(vpwr_FUNCTION_{$configuration}_{$state}) - i(vpb_FUNCTION_{$configuration}_{$state})
  end
  let mean_{$configuration} = sum / COUNT
  let mean = mean_{$configuration}
  echo "FUNCTION_{$configuration}_sleep_mean = $&mean"
end
foreach configuration s1 s2
  let ratio = mean_{$configuration} / mean_s0
  echo "FUNCTION_{$configuration}_sleep_over_s0 = $&ratio"
end} $name $inputs]
}

proc leakage::awake {name inputs} {
    return [fill {
* FUNCTION
let sum = 0
foreach state STATES
  let sum = sum - i(vpwr_FUNCTION_s0_{$state}) - i(vpb_FUNCTION_s0_{$state})
end
let mean = sum / COUNT
echo "FUNCTION_s0_awake_mean = $&mean"} $name $inputs]
}

proc leakage::deck {descriptions} {
    variable generator
    set functions [dict map {name body} [bench::functions $descriptions] {dict get $body inputs}]

    # Instances
    set lines [list [bench::title "sleep leakage of the pg cells in S0, S1 and S2" $generator $descriptions] "" \
        "* One instance for each function, configuration and input state, each" \
        "* with its own VPWR and VPB sources, so that every current is read on" \
        "* its own."]
    dict for {name inputs} $functions {
        lappend lines {*}[instances $name $inputs]
    }
    lappend lines "" "vhigh high 0 {vdd}" "vlow low 0 0" "vsleep sleep 0 {vdd}" ""

    # Figures
    lappend lines "* Each cell's current is the mean over its input states of VPWR plus" \
        "* VPB, the two that the tap cells join in a block. S0 is read asleep, as" \
        "* S1 and S2 are, and awake for comparison." \
        ".control" "op"
    dict for {name inputs} $functions {
        lappend lines {*}[asleep $name $inputs]
    }
    lappend lines "" "alter vsleep dc = 0" "op"
    dict for {name inputs} $functions {
        lappend lines {*}[awake $name $inputs]
    }
    lappend lines ".endc"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file tail $argv0] eq "leakage.tcl"} {
    bench::main leakage $argv
}
