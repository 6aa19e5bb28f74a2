# A failing test listed in tests/misses (name, then reason) is a miss and
# fails nothing; a listed test that passes is a failure. The runner's own
# test gives it a FOLDER of cases in place of tests/.

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root tests]
if {$argc == 1} {
    set folder [file normalize [lindex $argv 0]]
}
set tests {}

proc test {name body} {
    global tests
    if {[dict exists $tests $name]} {
        error "test $name is defined twice"
    }
    dict set tests $name $body
}

proc expect {actual expected} {
    if {$actual ne $expected} {
        error "got {$actual}, expected {$expected}"
    }
}

# The message of an error that SCRIPT must raise.
proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "accepted: $script"
    }
    return $message
}

# The text of the file at PATH; a missing file is an error.
proc file_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# A copy of the file CASE at PATH with each FROM of EDITS replaced by its
# TO. A FROM that the case lacks is an error, so no case passes unedited.
proc edited_copy {case edits path} {
    set text [file_text $case]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "no '$from' in [file tail $case]"
        }
        set text [string map [list $from $to] $text]
    }
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# Run folders live under a root of this run alone, so that two suites
# started at once in one clone never write into the same folder.
set run_root [file join $root build tests run-[pid]]

# A fresh run folder under the run root.
proc run_folder {name} {
    set folder [file join $::run_root $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Exit status and output (stderr merged) of a program run in FOLDER.
proc run {folder args} {
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$args </dev/null 2>@1} output options]
    cd $here
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "[lindex $args 0] did not run to its end: $output"
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

proc python {folder args} {
    global env
    if {![info exists env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set; it names the Python that has the klayout module"
    }
    return [run $folder $env(PYTHON_EXE) {*}$args]
}

proc magic {folder script} {
    global env
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    return [run $folder magic -dnull -noconsole -rcfile $rcfile $script]
}

# Runs make gds once for the tests that read build/gds.
proc built_gds {} {
    global root gds_status
    if {![info exists gds_status]} {
        set gds_status [run $root make -C $root gds]
    }
    lassign $gds_status status output
    if {$status != 0} {
        error "make gds failed: [lrange [split $output \n] end-4 end]"
    }
}

proc one_line {text} {
    return [regsub -all {\s*\n\s*} [string trim $text] { / }]
}

# Misses
set misses {}
set passed 0
set failed 0
set path [file join $folder misses]
if {[file exists $path]} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*(\S+)\s+(\S.*)$} $line -> name reason]} {
            dict set misses $name [string trim $reason]
        } else {
            puts "FAIL misses: the line '$line' gives no reason"
            incr failed
        }
    }
}

# Tests
set seen {}
set files [lsort [glob -nocomplain -directory $folder test_*.tcl]]
if {![llength $files]} {
    puts "FAIL tests: no test_*.tcl in $folder"
    incr failed
}
foreach path $files {
    set tests {}
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts "FAIL [file tail $path]: could not be loaded: [one_line $message]"
        incr failed
        continue
    }
    dict for {name body} $tests {
        if {$name in $seen} {
            puts "FAIL $name: a test of that name ran before"
            incr failed
            continue
        }
        lappend seen $name
        set broken [catch {apply [list {} "global root\n$body" ::]} message]
        set listed [dict exists $misses $name]
        if {!$broken && $listed} {
            puts "FAIL $name: listed as a miss but passes: remove it from tests/misses"
            incr failed
        } elseif {!$broken} {
            puts "pass $name"
            incr passed
        } elseif {$listed} {
            puts "miss $name: [dict get $misses $name]"
        } else {
            puts "FAIL $name: [one_line $message]"
            incr failed
        }
    }
}
foreach name [dict keys $misses] {
    if {$name ni $seen} {
        puts "FAIL $name: listed in tests/misses but no such test"
        incr failed
    }
}

# Run root
if {[file exists $run_root]} {
    if {$failed > 0} {
        puts "run folders kept in $run_root"
    } else {
        file delete -force $run_root
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
