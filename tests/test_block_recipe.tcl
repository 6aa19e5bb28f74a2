# Each patch of tests/faults/block_*.patch takes one change of the block
# recipe out of a copy of the project (design review, G1 to G3), and
# make block on the copy must fail as the block of the scale case did.

namespace eval block_recipe {
    variable patches {
        pin_swap block_pin_swap.patch
        floorplan block_floorplan_dont_use.patch
        antenna block_antenna_marks.patch
    }
    variable runs {}
}

# A copy of the project's sources in FOLDER, with the built views that the
# flow reads, and the make options that keep make from rebuilding them.
proc block_recipe::copy {folder} {
    global root
    lassign [run $root git ls-files --cached --others --exclude-standard] status listing
    if {$status != 0} {
        error "git could not list the project's files: $listing"
    }
    foreach path [split $listing \n] {
        if {[file isfile [file join $root $path]]} {
            file mkdir [file dirname [file join $folder $path]]
            file copy [file join $root $path] [file join $folder $path]
        }
    }
    set options {}
    foreach pattern {lef/pg_*.lef gds/pg_*.gds lib/vuvia__tt_*.lib} {
        set views [glob -nocomplain -directory [file join $root build] $pattern]
        if {![llength $views]} {
            error "no build/$pattern; make builds the views first"
        }
        foreach view $views {
            set path [file join build [file tail [file dirname $view]] [file tail $view]]
            file mkdir [file dirname [file join $folder $path]]
            file copy $view [file join $folder $path]
            lappend options -o $path
        }
    }
    return $options
}

# Runs make block on a patched copy for each patch, all at once, and
# returns each run's folder by name.
proc block_recipe::runs {} {
    variable patches
    variable runs
    if {[dict size $runs]} {
        return $runs
    }
    set script {}
    dict for {name patch} $patches {
        set folder [run_folder block_recipe_$name]
        set options [copy $folder]
        lassign [run $folder patch -p1 -i [file join $::root tests faults $patch]] status output
        if {$status != 0} {
            error "$patch does not apply: $output"
        }
        append script "(make -C [list $folder] block $options >[list [file join $folder make.log]] 2>&1;\
            echo \$? >[list [file join $folder make.status]]) & "
        dict set runs $name $folder
    }
    append script wait
    lassign [run $::run_root sh -c $script] status output
    if {$status != 0} {
        error "the runs did not start: $output"
    }
    return $runs
}

# Exit status of make block on the copy NAME, its output and the flow's log
proc block_recipe::result {name} {
    set folder [dict get [runs] $name]
    set status [string trim [file_text [file join $folder make.status]]]
    set flow [file join $folder build block flow flow.log]
    set log [expr {[file exists $flow] ? [file_text $flow] : ""}]
    return [list $status [file_text [file join $folder make.log]] $log]
}

# The nets that OpenROAD refused to join or leave in LOG
proc block_recipe::refused_nets {log} {
    set nets {}
    foreach {-> net} [regexp -all -inline -line \
            {\[ERROR ODB-037[23]\] Attempt to (?:dis)?connect iterm .*dont_touch net (\S+)$} $log] {
        lappend nets $net
    }
    return $nets
}

test block_recipe_swapping_pins_stops_on_the_chain {
    lassign [block_recipe::result pin_swap] status output log
    if {$status == 0} {
        error "make block passed without SKIP_PIN_SWAP"
    }
    set nets [block_recipe::refused_nets $log]
    if {[llength $nets] != 1 || ![regexp {^chain\[\d+\]$} [lindex $nets 0]]} {
        error "the flow did not stop on a net of the chain: [lrange [split $output \n] end-4 end]"
    }
}

test block_recipe_floorplan_without_dont_use_changes_configurations {
    lassign [block_recipe::result floorplan] status output log
    if {$status == 0} {
        error "make block passed without block/dont_use.tcl"
    }
    if {![regexp -line {^time: block flow \d+ s$} $output]} {
        error "the flow did not complete: [lrange [split $output \n] end-4 end]"
    }
    set changed {}
    foreach {-> gate now written} [regexp -all -inline -line \
            {^repair: (chain_\d+) is (pg_\w+_s[012]) in \S+, (pg_\w+_s[012]) in block/demo.v$} $output] {
        if {[string range $now 0 end-3] eq [string range $written 0 end-3] && $now ne $written} {
            lappend changed $gate
        }
    }
    if {![llength $changed]} {
        error "block/repair.tcl named no chain gate in another configuration: [lrange [split $output \n] end-4 end]"
    }
}

test block_recipe_antenna_repair_stops_on_sleep_far {
    lassign [block_recipe::result antenna] status output log
    if {$status == 0} {
        error "make block passed without block/antenna.tcl"
    }
    expect [block_recipe::refused_nets $log] sleep_far
}
