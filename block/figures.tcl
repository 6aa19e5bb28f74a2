# Prints the figures of the routed demo block from the ORFS work folder that
# block/block.mk runs in: tclsh block/figures.tcl build/block/flow
#
# Die and core come from the floorplan log and are compared with the areas
# in the final metrics, and the cells of the final DEF, fill left out, are
# compared with the final instance count. The worst setup and hold slack
# are the final report's.

namespace eval figures {
    variable platform sky130hd
    variable design vuvia_demo
    variable stages {
        synth {1_1_yosys_canonicalize 1_2_yosys 1_synth}
        floorplan {2_1_floorplan 2_2_floorplan_macro 2_3_floorplan_tapcell 2_4_floorplan_pdn}
        place {3_1_place_gp_skip_io 3_2_place_iop 3_3_place_gp 3_4_place_resized 3_5_place_dp}
        cts {4_1_cts}
        route {5_1_grt 5_2_route 5_3_fillcell}
        finish {6_1_fill 6_1_merge 6_report}
    }
    # Relative difference allowed between two readings of one area
    variable tolerance 1e-4
}

proc figures::text {path} {
    if {![file readable $path]} {
        error "figures: no $path"
    }
    set file [open $path]
    set content [read $file]
    close $file
    return $content
}

# A flat JSON object of numbers and strings, one member a line, as ORFS writes it.
proc figures::metrics {path} {
    set lines [split [string trim [text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "\{" || [string trim [lindex $lines end]] ne "\}"} {
        error "figures: $path is no JSON object"
    }
    set metrics {}
    foreach line [lrange $lines 1 end-1] {
        if {![regexp {^\s*"([^"]+)":\s*("[^"]*"|-?[0-9][0-9.eE+-]*)\s*,?\s*$} $line -> key value]} {
            error "figures: unparsed line in $path: [string trim $line]"
        }
        dict set metrics $key [string trim $value \"]
    }
    return $metrics
}

proc figures::metric {metrics key path} {
    if {![dict exists $metrics $key]} {
        error "figures: no $key in $path"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "figures: $key in $path is '$value', not a number"
    }
    return $value
}

# Width and height of the box that the floorplan log gives in its CODE line
proc figures::box {log code path} {
    set pattern "\\\[INFO $code\\\] \[A-Za-z\]+ BBox: +\\( +(\\S+) +(\\S+) +\\) +\\( +(\\S+) +(\\S+) +\\) um"
    set found [regexp -all -inline -line $pattern $log]
    if {[llength $found] != 5} {
        error "figures: [expr {[llength $found] / 5}] $code lines in $path, expected one"
    }
    lassign $found -> x0 y0 x1 y1
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $value]} {
            error "figures: unparsed $code line in $path"
        }
    }
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc figures::agree {what box area path} {
    variable tolerance
    lassign $box width height
    set product [expr {$width * $height}]
    if {abs($product - $area) > $tolerance * $area} {
        error "figures: the $what of the floorplan log, [format %.3f $width] x [format %.3f $height] um,\
            does not make the $what area $area um2 of $path"
    }
}

# Cell count by master in the COMPONENTS section of a DEF
proc figures::components {path} {
    set lines [split [text $path] \n]
    set start [lsearch -regexp $lines {^COMPONENTS \d+ ;$}]
    set end [lsearch -exact $lines "END COMPONENTS"]
    if {$start < 0 || $end < $start} {
        error "figures: no COMPONENTS section in $path"
    }
    set declared [lindex [lindex $lines $start] 1]
    set counts {}
    set total 0
    foreach line [lrange $lines $start+1 $end-1] {
        if {![regexp {^\s*-\s+\S+\s+(\S+)\s.*;\s*$} $line -> master]} {
            error "figures: unparsed component in $path: [string trim $line]"
        }
        dict incr counts $master
        incr total
    }
    if {$total != $declared} {
        error "figures: $path declares $declared components and lists $total"
    }
    return $counts
}

proc figures::kind {master} {
    if {[string match pg_* $master]} {
        return $master
    }
    if {![regexp {^sky130_(?:fd|ef)_sc_hd__(.+)$} $master -> cell]} {
        error "figures: $master is of no known kind"
    }
    foreach {pattern kind} {
        {^(s|e|se)?df}                                  {hd flip-flops}
        {^lpflow_inputiso}                              isolation
        {^(buf|clkbuf|clkdlybuf|dlygate|dlymetal|bufbuf|bufinv|clkinv|inv)} {buffers and inverters}
        {^diode}                                        {antenna diodes}
        {^tap}                                          taps
        {^(fill|decap)}                                 fill
    } {
        if {[regexp $pattern $cell]} {
            return $kind
        }
    }
    return {hd logic}
}

# Seconds of the one GNU time line of a stage log
proc figures::elapsed {path} {
    set found [regexp -all -inline -line {^Elapsed time: (\S+)\[h:\]min:sec\.} [text $path]]
    if {[llength $found] != 2} {
        error "figures: [expr {[llength $found] / 2}] Elapsed time lines in $path, expected one"
    }
    set seconds 0.0
    foreach part [split [lindex $found 1] :] {
        if {![string is double -strict $part]} {
            error "figures: unparsed Elapsed time in $path: [lindex $found 1]"
        }
        set seconds [expr {60 * $seconds + $part}]
    }
    return $seconds
}

proc figures::run {folder} {
    variable platform
    variable design
    variable stages
    set logs [file join $folder logs $platform $design base]
    set results [file join $folder results $platform $design base]

    set floorplan_log [file join $logs 2_1_floorplan.log]
    set log [text $floorplan_log]
    set die [box $log IFP-0100 $floorplan_log]
    set core [box $log IFP-0101 $floorplan_log]

    set report_path [file join $logs 6_report.json]
    set report [metrics $report_path]
    agree die $die [metric $report finish__design__die__area $report_path] $report_path
    agree core $core [metric $report finish__design__core__area $report_path] $report_path
    set utilisation [metric $report finish__design__instance__utilization $report_path]
    set instances [metric $report finish__design__instance__count $report_path]
    set setup [metric $report finish__timing__setup__ws $report_path]
    set hold [metric $report finish__timing__hold__ws $report_path]

    set route_path [file join $logs 5_2_route.json]
    set wire [metric [metrics $route_path] detailedroute__route__wirelength $route_path]

    set def_path [file join $results 6_final.def]
    set kinds {}
    dict for {master count} [components $def_path] {
        dict incr kinds [kind $master] $count
    }
    set placed 0
    dict for {kind count} $kinds {
        if {$kind ne "fill"} {
            incr placed $count
        }
    }
    if {$placed != $instances} {
        error "figures: $def_path holds $placed cells besides fill, $report_path counts $instances"
    }

    set times {}
    set total 0.0
    foreach {stage steps} $stages {
        set seconds 0.0
        foreach step $steps {
            set seconds [expr {$seconds + [elapsed [file join $logs $step.log]]}]
        }
        lappend times $stage $seconds
        set total [expr {$total + $seconds}]
    }

    puts [format "%-24s %.2f x %.2f um" die {*}$die]
    puts [format "%-24s %.2f x %.2f um" core {*}$core]
    puts [format "%-24s %.1f %%, fill left out" utilisation [expr {100 * $utilisation}]]
    puts "cells"
    set order [lsort [lsearch -all -inline [dict keys $kinds] pg_*]]
    lappend order {hd flip-flops} {hd logic} isolation {buffers and inverters} {antenna diodes} taps fill
    foreach kind $order {
        puts [format "  %-22s %5d" $kind [expr {[dict exists $kinds $kind] ? [dict get $kinds $kind] : 0}]]
    }
    puts [format "%-24s %.0f um" "wire length" $wire]
    puts [format "%-24s %.3f ns" "setup slack" $setup]
    puts [format "%-24s %.3f ns" "hold slack" $hold]
    puts "run time"
    foreach {stage seconds} $times {
        puts [format "  %-22s %5.1f s" $stage $seconds]
    }
    puts [format "  %-22s %5.1f s" total $total]
}

if {$argc != 1} {
    puts stderr "usage: tclsh block/figures.tcl FLOW_FOLDER"
    exit 1
}
if {[catch {figures::run [lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
