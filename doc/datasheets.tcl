# The datasheets, one page a function with its delay plot and the picture
# of its S1 layout:
#   tclsh doc/datasheets.tcl [-libraries lib] [-benches build/benches] [-layouts build/gds] OUTPUT FUNCTION...

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root doc figures.tcl]
source [file join $root char characterise.tcl]
source [file join $root benches bench.tcl]

namespace eval datasheets {
    variable generator doc/datasheets.tcl
    variable corners {tt ss}
    # figures::row writes ps, fF and pW from these units.
    variable units {time_unit 1ns capacitive_load_unit 1pf leakage_power_unit 1nW}
    variable picture_pixels 640
    variable plot_pixels {640 400}
    # Each PNG stays under this many kB, so that the pages stay small to commit.
    variable limit_kb 100
    variable folders {libraries lib benches build/benches layouts build/gds}
    variable library_cache {}
    variable bench_cache {}
    variable configurations {s0 s1 s2}
    variable switched {s1 s2}
}

proc datasheets::shown {path} {
    global root env
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    if {[info exists env(PDK_ROOT)] && [string first [file normalize $env(PDK_ROOT)]/ $path] == 0} {
        return "\$PDK_ROOT/[string range $path [string length [file normalize $env(PDK_ROOT)]/] end]"
    }
    return $path
}

# The units of a Liberty file, read from its head, must be those that
# figures::row assumes.
proc datasheets::check_units {path} {
    variable units
    if {![file readable $path]} {
        error "no Liberty file [shown $path]"
    }
    set file [open $path]
    set head [read $file 65536]
    close $file
    set found [dict create]
    if {[regexp {time_unit\s*:\s*"?([^";\s]+)"?\s*;} $head -> value]} {
        dict set found time_unit $value
    }
    if {[regexp {leakage_power_unit\s*:\s*"?([^";\s]+)"?\s*;} $head -> value]} {
        dict set found leakage_power_unit $value
    }
    if {[regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?([A-Za-z]+)"?\s*\)} $head -> scale unit]} {
        if {[string is double -strict $scale] && $scale == 1} {
            set scale 1
        }
        dict set found capacitive_load_unit $scale[string tolower $unit]
    }
    dict for {name expected} $units {
        if {![dict exists $found $name]} {
            error "[shown $path] gives no $name"
        }
        if {[dict get $found $name] ne $expected} {
            error "[shown $path] has the $name [dict get $found $name], where the datasheets read $expected"
        }
    }
}

# Corner dict, our Liberty and the kit's, each checked for its units once.
proc datasheets::corner {corner libraries} {
    global root
    variable library_cache
    if {![dict exists $library_cache $corner]} {
        set conditions [lindex [char::configuration $root $corner] 0]
        set ours [file join $libraries vuvia__[char::corner_name $conditions].lib]
        set kit [char::kit_library $conditions]
        check_units $ours
        check_units $kit
        dict set library_cache $corner [dict create conditions $conditions \
            path $ours library [liberty::read $ours] kit $kit]
    }
    return [dict get $library_cache $corner]
}

# The figures of one bench at one corner: {path figures}.
proc datasheets::bench_figures {corner benches name} {
    variable bench_cache
    set path [file join $benches $corner $name.txt]
    if {![file exists $path]} {
        error "no bench figures [shown $path]; make benches writes them"
    }
    if {![dict exists $bench_cache $path]} {
        dict set bench_cache $path [bench::read $path]
    }
    return [list $path [dict get $bench_cache $path]]
}

proc datasheets::library_cell {library path name} {
    set cells [liberty::children $library cell $name]
    if {[llength $cells] != 1} {
        error "[shown $path] has [llength $cells] cells $name; one is expected"
    }
    return [lindex $cells 0]
}

# The figure NAME of a bench, which must be above zero.
proc datasheets::positive {figures path name reason} {
    set value [bench::figure $figures $name [shown $path]]
    if {$value <= 0} {
        error "[shown $path] gives $name as $value, $reason"
    }
    return $value
}

# Each configuration over the twin, S1 and S2 over S0, and the twin's own
# d in s and leakage in W, from the hd comparison bench. Its leakage is a
# current, which VDD turns into the power that the pages give.
proc datasheets::comparison {figures path function twin vdd} {
    variable configurations
    variable switched
    set ratios [dict create]
    foreach configuration $configurations {
        foreach kind {d leakage energy} {
            dict set ratios $configuration $kind \
                [positive $figures $path ${function}_${configuration}_${kind}_over_twin "no ratio"]
        }
    }
    set added [dict create]
    foreach configuration $switched {
        foreach kind {leakage_saved delay_added area_added} {
            dict set added $configuration $kind \
                [bench::figure $figures ${function}_${configuration}_${kind}_pct [shown $path]]
        }
    }
    set simulated [dict create d [positive $figures $path ${twin}_d "no delay"] \
        leakage [expr {[positive $figures $path ${twin}_leakage "no leakage"] * $vdd}]]
    return [dict create ratios $ratios added $added twin $simulated]
}

# Y of S1 and S2 asleep, from the sleep bench: the highest settled level
# and the highest rise above VPWR in V, and the wake-up from the settled
# state in s, which is 0 where every input state's Y stays in the band.
proc datasheets::sleeping {figures path function} {
    variable switched
    set levels [dict create]
    foreach configuration $switched {
        set cell ${function}_$configuration
        set wake [bench::figure $figures ${cell}_wake_from_sleep [shown $path]]
        if {$wake < 0} {
            error "[shown $path] gives ${cell}_wake_from_sleep as $wake, no time"
        }
        dict set levels $configuration [dict create \
            highest [positive $figures $path ${cell}_settled_highest "where the page gives how high a sleeping Y settles"] \
            above [positive $figures $path ${cell}_above_vpwr "where the page explains a rise of Y above VPWR"] \
            wake $wake]
    }
    return $levels
}

# The mean of rise and fall over the inputs at the middle slew, at every
# load of the grid: {slew loads delays}.
proc datasheets::curve {cell inputs} {
    set sum {}
    set grid {}
    foreach input $inputs {
        foreach type {cell_rise cell_fall} {
            lassign [liberty::table $cell Y $input $type] slews loads values
            if {[llength $slews] % 2 == 0} {
                error "[virtual::name $cell]: the $type table from $input has [llength $slews] slews; a middle slew needs an odd count"
            }
            set middle [expr {[llength $slews] / 2}]
            if {$grid eq ""} {
                set grid [list [lindex $slews $middle] $loads]
                set sum [lmap load $loads {expr {0.0}}]
            } elseif {$grid ne [list [lindex $slews $middle] $loads]} {
                error "[virtual::name $cell]: the $type table from $input has another middle slew or other loads than the first table"
            }
            set row [lindex $values $middle]
            if {[llength $row] != [llength $loads]} {
                error "[virtual::name $cell]: the $type table from $input has [llength $row] values at the middle slew for [llength $loads] loads"
            }
            set sum [lmap total $sum value $row {expr {$total + $value}}]
        }
    }
    set count [expr {2 * [llength $inputs]}]
    return [list {*}$grid [lmap total $sum {expr {$total / $count}}]]
}

# Everything a page shows, gathered before anything is drawn, so that a
# missing or garbled input writes nothing.
proc datasheets::gather {function options} {
    global root
    variable corners
    variable configurations
    lassign [describe::load [file join $root cells $function.tcl]] - body kind
    if {$kind ne "gate"} {
        error "$function is a tie cell; the datasheets cover the gates"
    }
    set inputs [dict get $body inputs]
    set twin [dict get $body twin]
    set cells [lmap configuration $configurations {set cell ${function}_$configuration}]
    set sheet [dict create function $function expression [dict get $body function] \
        inputs $inputs twin $twin cells $cells corners {} \
        layout [file join [dict get $options layouts] [lindex $cells 1].gds]]
    foreach corner $corners {
        set sources [corner $corner [dict get $options libraries]]
        set conditions [dict get $sources conditions]
        set library [dict get $sources library]
        set path [dict get $sources path]
        set bench_folder [dict get $options benches]
        lassign [bench_figures $corner $bench_folder wake] bench figures
        lassign [bench_figures $corner $bench_folder hd_comparison] comparison_path comparison_figures
        lassign [bench_figures $corner $bench_folder sleep] sleep_path sleep_figures
        set twin_cell [liberty::read_cell [dict get $sources kit] $twin]
        lassign [virtual::delay [library_cell $library $path [lindex $cells 0]]] - slew load
        set rows {}
        set wakes {}
        set groups {}
        foreach cell $cells configuration $configurations {
            set group [library_cell $library $path $cell]
            set row [figures::row $cell $group $inputs]
            if {$configuration eq "s0"} {
                lset row end ""
                lappend row "" ""
            } else {
                set middle [positive $figures $bench ${cell}_wake_middle "no wake-up time"]
                lappend row [figures::plain [expr {$middle * 1e12}]] \
                    [figures::plain [expr {[positive $figures $bench ${cell}_wake_largest "no wake-up time"] * 1e12}]]
                dict set wakes $configuration $middle
            }
            lappend rows $row
            lappend groups $group
        }
        lappend rows [list {*}[figures::row $twin $twin_cell $inputs] "" ""]
        lappend groups $twin_cell
        set twin_liberty [dict create d [lindex [figures::timing $twin_cell $inputs] 0] \
            awake [lindex [figures::leakage $twin_cell] 0]]
        lassign [char::twin_grid $conditions $twin] twin_slews twin_loads
        foreach value [list $slew $load] grid [list $twin_slews $twin_loads] kind {slew load} {
            if {abs($value - [lindex $grid 3]) > 1e-6 * $value} {
                error "${function}_s0's middle $kind at $corner is $value, the twin's [lindex $grid 3]"
            }
        }
        dict set sheet corners $corner [dict create conditions $conditions \
            liberty $path kit [dict get $sources kit] bench $bench rows $rows wakes $wakes \
            twin_liberty $twin_liberty slew $slew load $load largest [lindex $twin_loads end] \
            comparison_path $comparison_path \
            comparison [comparison $comparison_figures $comparison_path $function $twin [dict get $conditions vdd]] \
            sleep_path $sleep_path sleep [sleeping $sleep_figures $sleep_path $function]]
        if {$corner eq "tt"} {
            dict set sheet curves [lmap group $groups {curve $group $inputs}]
        }
    }
    return $sheet
}

# PNG bytes with a tEXt chunk after the IHDR chunk.
proc datasheets::with_note {png note} {
    if {[string range $png 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $png 12 15] ne "IHDR"} {
        error "gnuplot wrote no PNG"
    }
    binary scan [string range $png 8 11] Iu length
    set end [expr {8 + 8 + $length + 4}]
    set data tEXt$note
    set chunk [binary format I [string length $note]]$data[binary format I [zlib crc32 $data]]
    return [string range $png 0 $end-1]$chunk[string range $png $end end]
}

proc datasheets::check_size {path} {
    variable limit_kb
    if {[file size $path] > $limit_kb * 1024} {
        error "[shown $path] takes [file size $path] bytes, over the $limit_kb kB allowed"
    }
}

# Delay against load at tt for the three configurations and the twin.
proc datasheets::plot {sheet path} {
    variable generator
    variable plot_pixels
    set corner [dict get $sheet corners tt]
    set slew [dict get $corner slew]
    set names [list {*}[dict get $sheet cells] [dict get $sheet twin]]
    lassign $plot_pixels width height
    set script [list "set terminal pngcairo noenhanced size $width,$height font \"sans,10\"" \
        "set output \"$path.part\"" \
        "set title \"[dict get $sheet function] at tt, input slew [figures::plain [expr {$slew * 1000}]] ps:\
            mean of rise and fall over the inputs\"" \
        "set xlabel \"load (fF)\"" "set ylabel \"delay (ps)\"" "set key top left" \
        "set logscale xy" "set autoscale fix" "set offsets graph 0.03, graph 0.03, graph 0.08, graph 0.05" \
        "set xtics (0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500)" \
        "set ytics (10, 20, 50, 100, 200, 500, 1000, 2000, 5000)" "set grid xtics ytics mxtics"]
    set plots {}
    foreach name $names curve [dict get $sheet curves] {
        lassign $curve - loads delays
        lappend script "\$$name << EOD"
        foreach load $loads delay $delays {
            lappend script "[expr {$load * 1000}] [expr {$delay * 1000}]"
        }
        lappend script EOD
        lappend plots "\$$name using 1:2 with linespoints title \"$name\""
    }
    lappend script "plot [join $plots {, }]"
    if {[catch {exec gnuplot << [join $script \n] 2>@1} message]} {
        file delete $path.part
        error "gnuplot failed on the plot of [dict get $sheet function]: $message"
    }
    set file [open $path.part rb]
    set png [read $file]
    close $file
    file delete $path.part
    set note "Comment\0Generated by $generator with gnuplot from [shown [dict get $corner liberty]] and [shown [dict get $corner kit]]."
    set file [open $path wb]
    puts -nonewline $file [with_note $png $note]
    close $file
    check_size $path
}

proc datasheets::picture {layout path} {
    global root env
    variable picture_pixels
    variable limit_kb
    if {![info exists env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set; it names the Python that has the klayout module"
    }
    if {![file readable $layout]} {
        error "no layout [shown $layout]; make gds writes it"
    }
    set here [pwd]
    cd $root
    set status [catch {exec $env(PYTHON_EXE) doc/picture.py [shown $layout] $path $picture_pixels $limit_kb 2>@1} message]
    cd $here
    if {$status} {
        error "doc/picture.py failed on [shown $layout]: $message"
    }
}

# A reStructuredText table of ROWS, the first one the header, with the first
# column as its stub.
proc datasheets::list_table {title rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" "   :stub-columns: 1" ""]
    foreach row $rows {
        lappend lines "   * - [lindex $row 0]"
        foreach value [lrange $row 1 end] {
            lappend lines [string trimright "     - $value"]
        }
    }
    return $lines
}

proc datasheets::heading {text mark} {
    set rule [string repeat $mark [string length $text]]
    if {$mark eq "="} {
        return [list $rule $text $rule]
    }
    return [list $text $rule]
}

proc datasheets::written {expression} {
    return [string map {& " & " | " | "} $expression]
}

proc datasheets::ratio_text {value} {
    return [figures::plain [expr {100.0 * $value}]]
}

# A change in % of the bench, as "X % above" or "X % below".
proc datasheets::change {percent} {
    return "[format %.1f [expr {abs($percent)}]] % [expr {$percent < 0 ? "below" : "above"}]"
}

# The comparison a designer picks by, from the benches at tt.
proc datasheets::choice {sheet} {
    set tt [dict get $sheet corners tt]
    set comparison [dict get $tt comparison]
    set ratios [dict get $comparison ratios]
    set added [dict get $comparison added]
    set leakage0 [dict get $ratios s0 leakage]
    set twin_share [expr {[dict get $ratios s0 d] - 1}]
    set sense [expr {$twin_share < 0 ? "faster" : "slower"}]
    return "In the hd comparison bench at tt, S1's d is [change [dict get $added s1 delay_added]] S0's\
        and S2's [change [dict get $added s2 delay_added]].\
        Asleep, S1 draws [ratio_text [expr {[dict get $ratios s1 leakage] / $leakage0}]] % and S2\
        [ratio_text [expr {[dict get $ratios s2 leakage] / $leakage0}]] % of S0's awake leakage,\
        and in the wake bench they wake in [figures::plain [expr {[dict get $tt wakes s1] * 1e12}]] and\
        [figures::plain [expr {[dict get $tt wakes s2] * 1e12}]] ps at the middle load.\
        S0, whose pull-ups are SVT where the twin's are hvt, is [ratio_text [expr {abs($twin_share)}]] % $sense\
        than its twin and leaks [figures::plain $leakage0] times as much awake\
        in one simulation with it (see \"Against the twin in one simulation\")."
}

# A bench's file at each corner and what writes it.
proc datasheets::bench_source {sheet key bench} {
    set paths [lmap corner [dict keys [dict get $sheet corners]] {shown [dict get $sheet corners $corner $key]}]
    return "[join $paths { and }], which make benches writes\
        by running signoff sim signoff/vuvia.toml $bench at each corner"
}

# Pairs of values at each corner, each a list of the first value, the
# second and the corner: "A UNIT FIRST and B UNIT SECOND at tt, and C and
# D UNIT at ss".
proc datasheets::pairs {entries unit first second} {
    set parts {}
    foreach entry $entries {
        lassign $entry one two corner
        if {![llength $parts]} {
            lappend parts "[string trimright "$one $unit $first"] and [string trimright "$two $unit $second"] at $corner"
        } else {
            lappend parts "$one and $two $unit at $corner"
        }
    }
    return [join $parts ", and "]
}

proc datasheets::twin_section {sheet} {
    variable configurations
    lassign [dict get $sheet cells] s0 s1 s2
    set twin [dict get $sheet twin]
    set corners [dict keys [dict get $sheet corners]]
    set delays {}
    set leakages {}
    foreach corner $corners {
        set figures [dict get $sheet corners $corner]
        set kit [dict get $figures twin_liberty]
        set bench [dict get $figures comparison twin]
        lappend delays [list [format %.1f [expr {[dict get $kit d] * 1000}]] \
            [format %.1f [expr {[dict get $bench d] * 1e12}]] $corner]
        lappend leakages [list [figures::plain [expr {[dict get $kit awake] * 1000}]] \
            [figures::plain [expr {[dict get $bench leakage] * 1e12}]] $corner]
    }
    set lines [heading "Against the twin in one simulation" -]
    lappend lines "" "The hd comparison bench simulates $s0, $s1, $s2 and $twin in one run at each corner,\
        at the twin's middle slew and load, on the same models and with each cell extracted from its layout as signoff extracts ours.\
        The table gives each configuration's d, leakage and internal energy per transition over the twin's.\
        Leakage is that of S0 awake and of S1 and S2 asleep, over the twin's awake leakage,\
        and d and energy are means over the inputs, energy over both edges too." "" \
        "The tables under Figures take the twin's figures from the kit's Liberty, which the tools read,\
        and this table takes them from the bench, and for the twin the two differ:\
        its d is [pairs $delays ps "in the kit's Liberty" "in the bench"],\
        and its awake leakage [pairs $leakages pW "" ""]." ""
    set table [list [list "over the twin's" S0 S1 S2]]
    foreach corner $corners {
        foreach kind {d leakage energy} {
            lappend table [list "$kind at $corner" {*}[lmap configuration $configurations {
                figures::plain [dict get $sheet corners $corner comparison ratios $configuration $kind]
            }]]
        }
    }
    lappend lines {*}[list_table "[dict get $sheet function] over $twin in one simulation" $table]
    lappend lines "" "From [bench_source $sheet comparison_path hd_comparison]."
    return $lines
}

proc datasheets::paper_section {sheet} {
    variable switched
    set paper $figures::paper
    set corners [dict keys [dict get $sheet corners]]
    set header [list figure]
    foreach corner $corners {
        foreach configuration $switched {
            lappend header "[string toupper $configuration] at $corner"
        }
    }
    set table [list [lappend header paper]]
    set area_added 0
    foreach kind {leakage_saved delay_added area_added} label {"leakage saved (%)" "delay added (%)" "area added (%)"} {
        set row [list $label]
        foreach corner $corners {
            foreach configuration $switched {
                set value [dict get $sheet corners $corner comparison added $configuration $kind]
                if {$kind eq "area_added" && $value != 0} {
                    set area_added 1
                }
                lappend row [format %.1f $value]
            }
        }
        lappend table [lappend row [dict get $paper $kind]]
    }
    set text "\"A power-gated via-configurable logic block for structured ASICs\" (Section V) finds that\
        its power-gated library saves [dict get $paper leakage_saved] % of the leakage of its library without power gating\
        and adds [dict get $paper delay_added] % to the delay and [dict get $paper area_added] % to the area.\
        Here S0 plays the library without power gating, and the table gives how much of S0's awake leakage\
        S1 and S2 save asleep, and how much they add to S0's d and area, in the hd comparison bench.\
        The paper's figures are means over whole blocks after synthesis and ours are one cell's,\
        so the two compare and never bind."
    if {!$area_added} {
        append text " S0 carries the same two headers, unused, so S1 and S2 add no area."
    }
    set lines [heading "Beside the paper" -]
    lappend lines "" $text "" {*}[list_table "[dict get $sheet function] beside the paper" $table]
    lappend lines "" "From [bench_source $sheet comparison_path hd_comparison]."
    return $lines
}

# A sleep figure of S1 and S2 at each corner in UNIT, after SCALE.
proc datasheets::sleep_pairs {sheet kind scale unit} {
    variable switched
    set entries [lmap corner [dict keys [dict get $sheet corners]] {
        list {*}[lmap configuration $switched {
            figures::plain [expr {[dict get $sheet corners $corner sleep $configuration $kind] * $scale}]
        }] $corner
    }]
    return [pairs $entries $unit (S1) (S2)]
}

proc datasheets::isolation {sheet} {
    return "Isolation. While an S1 or S2 cell sleeps, its Y may float high, decay or be held low by the pull-down.\
        A cell that stays powered during sleep reads Y only through an isolation cell, such as the kit's lpflow_inputiso cells.\
        An S0 cell on the same SLEEP net counts as powered, because it never switches off.\
        In the settled sleep state the highest Y over the input states is [sleep_pairs $sheet highest 1 V],\
        and an S0 input held between the rails drew microamps at tt in probe C1\
        (\"vuvia-header: design review table\", \"Probes of C1 to C3\").\
        Just after SLEEP rises, with the inputs held, Y rises above VPWR by up to [sleep_pairs $sheet above 1e3 mV].\
        That is charge which SLEEP's rising edge couples into the floating VVDD,\
        and it drains away over milliseconds and longer, down to the settled levels.\
        Inputs that switch while the cell sleeps couple more charge into the floating VVDD and Y and lift both further above VPWR.\
        These figures of the sleep bench come from [bench_source $sheet sleep_path sleep].\
        block/isolation.tcl finds every pg output that reaches a powered cell's input without isolation in a mapped netlist."
}

# The wake-up from the settled sleep state at each corner. A figure of 0
# means that every input state's Y stood in the band when SLEEP fell.
proc datasheets::wake_from_sleep {sheet} {
    variable switched
    set sentences [list "From the settled sleep state, the sleep bench times SLEEP at 50 % to Y within 10 % of VDD\
        of its value, in the slowest input state at the middle load."]
    foreach corner [dict keys [dict get $sheet corners]] {
        set timed {}
        set in_band {}
        foreach configuration $switched {
            set wake [dict get $sheet corners $corner sleep $configuration wake]
            set name [string toupper $configuration]
            if {$wake == 0} {
                lappend in_band $name
            } else {
                lappend timed "[figures::plain [expr {$wake * 1e12}]] ps ($name)"
            }
        }
        set band "Y of [join $in_band { and }] already stood within that band in every input state when SLEEP fell"
        if {![llength $in_band]} {
            lappend sentences "At $corner that takes [join $timed { and }]."
        } elseif {![llength $timed]} {
            lappend sentences "At $corner, $band."
        } else {
            lappend sentences "At $corner that takes [join $timed { and }], and $band."
        }
    }
    return [join $sentences " "]
}

# The corners the Liberty files cover
proc datasheets::characterised {sheet} {
    set corners [dict get $sheet corners]
    set names [lmap corner [dict keys $corners] {char::corner_name [dict get $corners $corner conditions]}]
    return "The cells are characterised at [join $names { and }] only, and at no cold corner.\
        At 1.6 V the kit's own cells are slower at -40 C than at 100 C,\
        so [file tail [dict get $corners ss liberty]] does not bound a block that must work cold."
}

proc datasheets::figure_table {sheet corner} {
    set figures [dict get $sheet corners $corner]
    set conditions [dict get $figures conditions]
    set rows [dict get $figures rows]
    set inputs [dict get $sheet inputs]
    set labels [list "area (um2)" "d (ps)" "rise (ps)" "fall (ps)" "[join $inputs { / }] capacitance (fF)" \
        "SLEEP capacitance (fF)" "leakage awake (pW)" "leakage asleep (pW)" \
        "wake-up, middle load (ps)" "wake-up, largest load (ps)"]
    set table [list [list figure S0 S1 S2 [dict get $sheet twin]]]
    foreach label $labels column [lrange {1 2 3 4 5 6 7 8 9 10} 0 [llength $labels]-1] {
        lappend table [list $label {*}[lmap row $rows {lindex $row $column}]]
    }
    set name [char::corner_name $conditions]
    set lines [heading "At $name" ~]
    lappend lines "" "The corner is process [dict get $conditions process],\
        [format %.2f [dict get $conditions vdd]] V and [dict get $conditions temp] C.\
        The timing figures are at the middle slew ([figures::plain [expr {[dict get $figures slew] * 1000}]] ps)\
        and the middle load ([figures::plain [expr {[dict get $figures load] * 1000}]] fF) of the twin's grid,\
        and the largest load is [figures::plain [expr {[dict get $figures largest] * 1000}]] fF." ""
    lappend lines {*}[list_table "[dict get $sheet function] at $name" $table]
    lappend lines "" "From [shown [dict get $figures liberty]], [shown [dict get $figures kit]]\
        and [shown [dict get $figures bench]]."
    return $lines
}

proc datasheets::page {sheet} {
    variable generator
    set function [dict get $sheet function]
    set inputs [dict get $sheet inputs]
    set twin [dict get $sheet twin]
    lassign [dict get $sheet cells] s0 s1 s2
    set expression [written [dict get $sheet expression]]
    set sources [lmap corner [dict keys [dict get $sheet corners]] {shown [dict get $sheet corners $corner liberty]}]
    set lines [list ".. Generated by $generator from cells/$function.tcl, [join $sources {, }],\
        the kit's Liberty files of the same corners and the figures of the benches wake, hd_comparison and sleep;\
        do not edit." ""]
    lappend lines {*}[heading $function =] ""
    lappend lines "$function computes Y = $expression while SLEEP is low.\
        It comes in three configurations, $s0, $s1 and $s2, which share one footprint and differ only in contact cuts.\
        Its logic has the devices of its hd twin, $twin, with SVT pull-ups where the twin's are hvt,\
        and two hvt headers in a second row switch the pull-ups' supply VVDD." ""
    lappend lines {*}[heading Pins -] ""
    lappend lines {*}[figures::simple_table [list \
        {pin direction meaning} \
        [list [join $inputs {, }] input "logic inputs"] \
        {SLEEP input "puts S1 and S2 to sleep while high, and S0 ignores it"} \
        {VGND ground "ground rail"} \
        {VNB ground "p substrate"} \
        {VPB power "n-well under the pMOS rows"} \
        {VPWR power "supply rail"} \
        [list Y output "$expression while SLEEP is low, no logic value while SLEEP is high"]]]
    lappend lines "" "While SLEEP is high, the Verilog model gives Y as x in every configuration, S0 included,\
        so that swapping one configuration for another never changes a simulation." ""
    lappend lines {*}[heading Configurations -] ""
    lappend lines {*}[figures::simple_table [list \
        {configuration VVDD "while SLEEP is high"} \
        {S0 "tied to VPWR, both headers unused" "awake, Y keeps the function"} \
        {S1 "switched through one header" "asleep, Y undefined"} \
        {S2 "switched through both headers" "asleep, Y undefined"}]]
    lappend lines "" [choice $sheet] ""
    lappend lines {*}[heading Figures -] ""
    lappend lines "d is the mean of rise and fall, each the mean over the inputs of the delay in the slowest side state,\
        from 50 % of the input to 50 % of Y. Leakage is the power drawn from VPWR and VPB,\
        the mean over the input states, with SLEEP low (awake) and high (asleep).\
        Wake-up runs from SLEEP at 50 % to Y at 90 % of VDD, from VVDD and Y discharged,\
        with SLEEP falling at the middle slew, in the slowest input state where Y is 1.\
        S0 never sleeps, so its asleep leakage and wake-up cells are blank, though its SLEEP pin loads both header gates as in S1 and S2.\
        The twin has no SLEEP pin, so its SLEEP, asleep and wake-up cells are blank.\
        The Liberty files in lib/ are written by make lib and copied by make views, and the wake figures\
        by make benches. [characterised $sheet]" ""
    foreach corner [dict keys [dict get $sheet corners]] {
        lappend lines {*}[figure_table $sheet $corner] ""
    }
    set tt [dict get $sheet corners tt]
    lappend lines ".. figure:: ${function}_delay.png" "   :alt: delay against load of $function and $twin at tt" "" \
        "   Delay against load at tt and the middle slew, the mean of rise and fall over the inputs,\
        from [shown [dict get $tt liberty]] and [shown [dict get $tt kit]], drawn by $generator with gnuplot." ""
    lappend lines {*}[twin_section $sheet] ""
    lappend lines {*}[paper_section $sheet] ""
    lappend lines {*}[heading Usage -] ""
    lappend lines [isolation $sheet] "" \
        "Footprint. $s0, $s1 and $s2 have the same size, site and signal pins, and the same shapes but for contact cuts,\
        so one takes another's place in a placement without moving anything.\
        lib/synth/vuvia__tt_025C_1v80_virtual.lib gives each configuration a virtual area that grows with its speed,\
        so that synthesis puts the slower ones off the critical path." "" \
        "Waking. After SLEEP falls, Y reaches 90 % of VDD within the wake-up time above at those loads,\
        and the time grows steeply with the load. The Liberty files carry an arc from SLEEP to Y for S1 and S2,\
        so that static timing can time a path that starts when SLEEP falls.\
        That arc runs to Y at 50 % of VDD, where the wake-up above runs to 90 %. [wake_from_sleep $sheet]" "" \
        "Always on. The SLEEP pins of a group that never sleeps are held low by pg_sleeptie_1, never tied to a rail." ""
    lappend lines {*}[heading Layout -] ""
    lappend lines ".. figure:: ${function}_layout.png" "   :alt: layout of $s1" "" \
        "   $s1, drawn by doc/picture.py with KLayout and the sky130hd layer colours\
        from [shown [dict get $sheet layout]], which make gds writes."
    return [join $lines \n]\n
}

proc datasheets::write {output functions options} {
    if {[llength [lsort -unique $functions]] != [llength $functions]} {
        error "a function is given twice: [join $functions {, }]"
    }
    set sheets [lmap function $functions {gather $function $options}]
    file mkdir $output
    foreach sheet $sheets {
        set function [dict get $sheet function]
        set page [file join $output $function.rst]
        set written [list $page [file join $output ${function}_delay.png] [file join $output ${function}_layout.png]]
        if {[catch {
            plot $sheet [lindex $written 1]
            picture [dict get $sheet layout] [lindex $written 2]
            set file [open $page w]
            puts -nonewline $file [page $sheet]
            close $file
        } message]} {
            file delete {*}$written
            error $message
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "datasheets.tcl"} {
    set options [dict create]
    dict for {name folder} $datasheets::folders {
        dict set options $name [file join $root $folder]
    }
    set arguments $argv
    while {[string index [lindex $arguments 0] 0] eq "-"} {
        set name [string range [lindex $arguments 0] 1 end]
        if {![dict exists $options $name] || [llength $arguments] < 2} {
            set arguments {}
            break
        }
        dict set options $name [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh doc/datasheets.tcl \[-libraries FOLDER\] \[-benches FOLDER\] \[-layouts FOLDER\] OUTPUT FUNCTION..."
        exit 2
    }
    if {[catch {datasheets::write [file normalize [lindex $arguments 0]] [lrange $arguments 1 end] $options} message]} {
        puts stderr "datasheets: $message"
        exit 1
    }
}
