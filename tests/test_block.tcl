source [file join $root block netlist.tcl]

namespace eval block_test {}

proc block_test::case {name} {
    return [file join tests cases $name]
}

# Status and output of a block check run with tclsh from the project root.
proc block_test::check {script args} {
    return [run $::root [info nameofexecutable] [file join $::root block $script] {*}$args]
}

# Status and output lines of the placement check on DATABASE, a file of
# the cases' run folder.
proc block_test::rows {database} {
    global env
    set folder [databases]
    set env(DATABASE) $database
    set result [catch {run $folder openroad -no_init -no_splash -exit [file join $::root block rows.tcl]} output]
    unset env(DATABASE)
    if {$result} {
        error $output
    }
    lassign $output status text
    return [list $status [split $text \n]]
}

# Status and output lines against the expected status and lines, which
# the tests write one a line.
proc block_test::lines {actual expected} {
    expect $actual [list [lindex $expected 0] [lrange [lindex $expected 1] 0 end]]
}

# Builds the cases' databases once.
proc block_test::databases {} {
    variable built
    variable folder
    if {![info exists built]} {
        set folder [run_folder block_rows]
        set ::env(ROOT) $::root
        set built [run $folder openroad -no_init -no_splash -exit \
            [file join $::root tests cases block_rows_build.tcl]]
        unset ::env(ROOT)
    }
    lassign $built status output
    if {$status != 0 || ![file exists [file join $folder no_pg.odb]]} {
        error "the cases' databases were not built: [lrange [split $output \n] end-4 end]"
    }
    return $folder
}

# Each macro of a LEF file mapped to its pins, each pin to its direction.
proc block_test::lef_pins {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set macros [dict create]
    set macro ""
    set pin ""
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} {
            dict set macros $macro {}
        } elseif {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
            dict set macros $macro $pin {}
        } elseif {[regexp {^\s*DIRECTION\s+(\S+)\s*;} $line -> direction]} {
            dict set macros $macro $pin $direction
        }
    }
    return $macros
}

proc block_test::signal_pins {pins} {
    set signals {}
    foreach pin [dict keys $pins] {
        if {$pin ni {VGND VNB VPB VPWR KAPWR VPWRIN LOWLVPWR}} {
            lappend signals $pin
        }
    }
    return [lsort $signals]
}

proc block_test::lef_files {} {
    global env root
    set files [list [file join $env(FLOW_HOME) platforms sky130hd lef sky130_fd_sc_hd_merged.lef]]
    lappend files {*}[glob -directory [file join $root lef] pg_*.lef]
    lappend files {*}[glob -nocomplain -directory [file join $root build lef] pg_*.lef]
    return $files
}

# Netlist reader

test block_netlist_reads_names_bits_and_directives {
    set modules [netlist::parse {
        `timescale 1ns / 1ps
        (* keep *)
        module top (a, \b/us , y);
          input a; /* a comment (*) */
          input [1:0] \b/us ;
          output y;
          wire \plain ;
          wire \x[1] ;
          pg_nand2_1_s1 \g/1  (.A(\plain ), .B(\b/us [1]), .SLEEP(\x[1] ),
          `ifdef USE_POWER_PINS
            .VPWR(vdd),
          `else
            .VGND(1'b0),
          `endif
          `ifdef X `ifndef Y .A(b), `endif `elsif Z .A(b), `else `endif .Y(y));
          assign \plain = a;
          assign \x[1] = 1'h1;
        endmodule
    } inline]
    set module [dict get $modules top]
    set instance [lindex [dict get $module instances] 0]
    expect [dict get $instance name] {\g/1}
    expect [dict get $instance pins] {A plain B {\b/us [1]} SLEEP {\x[1]} VGND 1'b0 Y y}
    expect [dict get $module assigns] {{plain a 17} {{\x[1]} 1'b1 18}}
    expect [netlist::port_bits $module] {a input {\b/us [1]} input {\b/us [0]} input y output}
}

test block_netlist_refuses_what_it_does_not_read {
    set cases {
        "module m (a); input a; cell c (a); endmodule"
            "inline line 1: c connects its pins by position"
        "module m (a); input \[1:0\] a; cell c (.A(a)); endmodule"
            "inline line 1: c/A takes the whole vector a"
        "module m (a); input \[1:0\] a; cell c (.A(a\[1:0\])); endmodule"
            "inline line 1: the part a\[1:...\] is not one bit"
        "module m (a); input \[1:0\] a; cell c (.A(a\[2\])); endmodule"
            "inline line 1: c/A takes bit 2 of a\[1:0\]"
        "module m (a); input a; cell c (.A(a\[0\])); endmodule"
            "inline line 1: c/A takes a bit of a, which is one bit wide"
        "module m (a); input a; cell c (.A(\{a, a\})); endmodule"
            "inline line 1: a concatenation is not read where a net is expected"
        "module m (a); input a; cell c (.A(2'b01)); endmodule"
            "inline line 1: the constant 2'b01 is not one bit"
        "module m (a); input a; cell c (.A(a), .A(a)); endmodule"
            "inline line 1: c connects the pin A twice"
        "module m (a); input a; initial begin end endmodule"
            "inline line 1: 'initial' has no place in a structural netlist"
        "module m (a, b); input a; endmodule"
            "inline line 1: m: the port b has no direction"
        "module m (a); input a;"
            "inline: the file ends inside the module m"
        "module m (a); input a; endmodule module m (a); input a; endmodule"
            "inline line 1: the module m comes twice"
        "`define X 1\nmodule m (a); input a; endmodule"
            "inline line 1: the directive `define is not read"
        "`ifdef X\nmodule m (a); input a; endmodule"
            "inline: an `ifdef does not end"
        "module m (a); input a;\n`endif\nendmodule"
            "inline line 2: `endif without `ifdef"
        "`include \"cells.v\"\nmodule m (a); input a; endmodule"
            "inline line 1: the directive `include is not read"
        "module m (a); /* input a; endmodule"
            "inline line 1: '/*' does not end"
        "module m (a);\ninput a; cell c (.A(a)) ! endmodule"
            "inline line 2: cannot read '! endmodule'"
        "// nothing"
            "inline holds no module"
    }
    foreach {text message} $cases {
        expect [refusal {netlist::parse $text inline}] "netlist: $message"
    }
    set missing [file join [run_folder block_missing] block_missing.v]
    expect [refusal {netlist::read $missing}] "netlist: no file $missing"
}

# The output pins by name, and the cell kinds of the sleep check, against
# the platform's LEF and ours.
test block_netlist_output_pins_match_the_lef {
    foreach path [block_test::lef_files] {
        dict for {macro pins} [block_test::lef_pins $path] {
            dict for {pin direction} $pins {
                if {[netlist::is_output $pin] != ($direction eq "OUTPUT")} {
                    error "[file tail $path]: $macro/$pin is $direction"
                }
            }
        }
    }
}

test block_netlist_cell_kinds_match_the_lef {
    set expected {buffer {A X} inverter {A Y} {isolation SLEEP} {A SLEEP X} {isolation SLEEP_B} {A SLEEP_B X} diode DIODE}
    set seen {}
    foreach path [block_test::lef_files] {
        dict for {macro pins} [block_test::lef_pins $path] {
            set kind [netlist::cell_kind $macro]
            set signals [block_test::signal_pins $pins]
            if {[dict exists $expected $kind] && $signals ne [dict get $expected $kind]} {
                error "$macro is a $kind with the pins $signals"
            }
            if {[lindex $kind 0] eq "pg" && ("SLEEP" ni $signals || "Y" ni $signals)} {
                error "$macro is a pg cell with the pins $signals"
            }
            if {$kind eq "unknown"} {
                error "$macro is a pg cell of no configuration"
            }
            dict incr seen [lindex $kind 0]
        }
    }
    foreach kind {buffer inverter isolation pg diode} {
        if {![dict exists $seen $kind]} {
            error "no $kind in the LEF files"
        }
    }
    expect [list [dict get $seen buffer] [dict get $seen inverter] [dict get $seen isolation] [dict get $seen diode]] {28 16 4 1}
}

# Cells

test block_cells_passes_a_flow_netlist {
    expect [block_test::check cells.tcl [block_test::case block_cells.toml] [block_test::case block_isolation_clean.v]] \
        [list 0 "cells: tests/cases/block_isolation_clean.v uses all 4 cells of tests/cases/block_cells.toml\
            (1 pg_nand2_1_s0, 2 pg_nand2_1_s1, 2 pg_nand2_1_s2, 1 pg_sleeptie_1)"]
}

test block_cells_counts_no_module_of_the_file {
    expect [block_test::check cells.tcl [block_test::case block_cells.toml] [block_test::case block_cells_hierarchy.v]] \
        [list 0 "cells: tests/cases/block_cells_hierarchy.v uses all 4 cells of tests/cases/block_cells.toml\
            (1 pg_nand2_1_s0, 1 pg_nand2_1_s1, 1 pg_nand2_1_s2, 1 pg_sleeptie_1)"]
}

test block_cells_fails_a_missing_cell {
    expect [block_test::check cells.tcl [block_test::case block_cells.toml] [block_test::case block_cells_missing.v]] \
        [list 1 "cells: tests/cases/block_cells_missing.v does not use pg_nand2_1_s2, which tests/cases/block_cells.toml lists"]
}

test block_cells_fails_an_unlisted_cell {
    expect [block_test::check cells.tcl [block_test::case block_cells.toml] [block_test::case block_cells_unlisted.v]] \
        [list 1 "cells: tests/cases/block_cells_unlisted.v uses pg_nor2_1_s1 (2 instances), which tests/cases/block_cells.toml does not list"]
}

test block_cells_fails_what_it_cannot_read {
    set config [block_test::case block_cells.toml]
    expect [block_test::check cells.tcl $config [block_test::case block_garbled.v]] \
        [list 1 "cells: netlist: tests/cases/block_garbled.v line 8: ')' expected, '.' found"]
    expect [block_test::check cells.tcl $config [block_test::case block_none.v]] \
        [list 1 "cells: netlist: no file tests/cases/block_none.v"]
    expect [block_test::check cells.tcl $config [block_test::case block_cells_empty.v]] \
        [list 1 "cells: tests/cases/block_cells_empty.v holds no instance"]
    expect [block_test::check cells.tcl [block_test::case block_cells_no_list.toml] [block_test::case block_cells_missing.v]] \
        [list 1 "cells: tests/cases/block_cells_no_list.toml lists no \[library\] cells"]
    expect [block_test::check cells.tcl [block_test::case block_none.toml] [block_test::case block_cells_missing.v]] \
        [list 1 "cells: toml: no file tests/cases/block_none.toml"]
    expect [lindex [block_test::check cells.tcl [block_test::case block_cells.toml]] 0] 2
}

# Isolation

proc block_test::isolation {name} {
    set path [case block_isolation_$name.v]
    lassign [check isolation.tcl $path] status output
    return [list $status [split $output \n]]
}

proc block_test::isolation_passes {name summary} {
    expect [isolation $name] [list 0 [list "isolation: tests/cases/block_isolation_$name.v: $summary"]]
}

test block_isolation_passes_a_flow_netlist {
    block_test::isolation_passes clean "3 switchable pg cells in 2 sleep domains, each output\
        isolated or kept in its domain; 1 held awake by pg_sleeptie_1, 1 in S0"
}

test block_isolation_fails_s1_into_a_flop {
    block_test::lines [block_test::isolation s1_into_flop] {1 {{isolation: gate (pg_nand2_1_s1) in the sleep domain of sleep drives y into capture/D (sky130_fd_sc_hd__dfxtp_1): an input of a powered cell}}}
}

# A resizer's buffer on a sleeping output is a powered cell that reads it.
test block_isolation_fails_a_buffer_before_the_isolation_cell {
    block_test::lines [block_test::isolation buffered_output] {1 {{isolation: gate (pg_nand2_1_s1) in the sleep domain of sleep drives y into rebuffer_1/A (sky130_fd_sc_hd__buf_2): an input of a powered cell}}}
}

# A buffer that the flow inserted on the net between two sleeping gates
test block_isolation_fails_a_buffer_inside_the_domain {
    block_test::lines [block_test::isolation inserted_buffer] {1 {{isolation: first (pg_aoi21_1_s1) in the sleep domain of sleep drives first_y into rebuffer3/A (sky130_fd_sc_hd__buf_1): an input of a powered cell}}}
}

test block_isolation_passes_antenna_diodes {
    block_test::isolation_passes antenna_diodes "2 switchable pg cells in 1 sleep domain, each output\
        isolated or kept in its domain; 0 held awake by pg_sleeptie_1, 0 in S0"
}

test block_isolation_passes_s0_into_a_flop {
    block_test::isolation_passes s0_into_flop "0 switchable pg cells in 0 sleep domains, each output\
        isolated or kept in its domain; 0 held awake by pg_sleeptie_1, 1 in S0"
}

test block_isolation_passes_tied_cells_into_flops {
    block_test::isolation_passes tied_into_flop "0 switchable pg cells in 0 sleep domains, each output\
        isolated or kept in its domain; 2 held awake by pg_sleeptie_1, 0 in S0"
}

test block_isolation_passes_its_own_domain {
    block_test::isolation_passes same_domain "3 switchable pg cells in 1 sleep domain, each output\
        isolated or kept in its domain; 0 held awake by pg_sleeptie_1, 0 in S0"
}

test block_isolation_follows_a_buffer_chain {
    block_test::isolation_passes buffer_chain "1 switchable pg cell in 1 sleep domain, each output\
        isolated or kept in its domain; 0 held awake by pg_sleeptie_1, 0 in S0"
    block_test::lines [block_test::isolation gated_chain] {1 {{isolation: gate (pg_nand2_1_s1) in the sleep domain of chain[1] drives y into isolate/A (sky130_fd_sc_hd__lpflow_inputiso0p_1): an isolation cell that isolates in the sleep domain of sleep}}}
}

test block_isolation_keeps_only_sleeptie_cells_awake {
    block_test::lines [block_test::isolation conb_tie] {1 {
        {isolation: gate (pg_nand2_1_s1) in the sleep domain of tie drives y into capture/D (sky130_fd_sc_hd__dfxtp_1): an input of a powered cell}
    }}
}

test block_isolation_fails_another_domain {
    block_test::lines [block_test::isolation other_domain] {1 {{isolation: gate (pg_nand2_1_s2) in the sleep domain of sleep drives y into isolate/A (sky130_fd_sc_hd__lpflow_inputiso1p_1): an isolation cell that isolates in the sleep domain of other_sleep}}}
}

test block_isolation_fails_powered_pg_loads {
    block_test::lines [block_test::isolation powered_pg_loads] {1 {
        {isolation: driver (pg_nand2_1_s1) in the sleep domain of sleep drives driver_y into steady/A (pg_nand2_1_s0): an S0 cell, which stays powered}
        {isolation: driver (pg_nand2_1_s1) in the sleep domain of sleep drives driver_y into awake/B (pg_nand2_1_s2): a pg cell held awake by pg_sleeptie_1}
        {isolation: driver (pg_nand2_1_s1) in the sleep domain of sleep drives driver_y into other/A (pg_nand2_1_s1): a pg cell of the sleep domain of other_sleep}
    }}
}

test block_isolation_handles_active_low_domains {
    block_test::isolation_passes active_low "1 switchable pg cell in 1 sleep domain, each output\
        isolated or kept in its domain; 0 held awake by pg_sleeptie_1, 0 in S0"
    block_test::lines [block_test::isolation wrong_polarity] {1 {
        {isolation: low (pg_nand2_1_s1) in the active-low sleep domain of sleep drives low_y into isolate_low/A (sky130_fd_sc_hd__lpflow_inputiso0p_1): an isolation cell that isolates in the sleep domain of sleep}
        {isolation: high (pg_nand2_1_s2) in the sleep domain of sleep drives high_y into isolate_high/A (sky130_fd_sc_hd__lpflow_inputiso0n_1): an isolation cell that isolates in the active-low sleep domain of sleep}
    }}
}

test block_isolation_fails_an_output_port_behind_an_assign {
    block_test::lines [block_test::isolation output_port] {1 {{isolation: \u_core/gate (pg_nand2_1_s1) in the sleep domain of sleep drives \u_core/gate_y into the output port y}}}
}

test block_isolation_fails_a_sleep_net_without_one_driver {
    block_test::lines [block_test::isolation sleep_drivers] {1 {
        {isolation: unslept (pg_nand2_1_s1): the net floating on its sleep path has no driver}
        {isolation: shorted (pg_nand2_1_s1): the net doubled on its sleep path has 2 drivers: drive_0/X, drive_1/X}
    }}
}

test block_isolation_fails_what_it_cannot_read {
    block_test::lines [block_test::isolation no_configuration] {1 {{isolation: gate is a pg_nand2_1, which names no configuration _s0, _s1 or _s2}}}
    block_test::lines [block_test::isolation no_pg] {1 {{isolation: tests/cases/block_isolation_no_pg.v holds no pg cell}}}
    block_test::lines [block_test::isolation two_modules] {1 {{isolation: tests/cases/block_isolation_two_modules.v holds 2 modules; the check reads one flat module}}}
    expect [block_test::check isolation.tcl [block_test::case block_garbled.v]] \
        [list 1 "isolation: netlist: tests/cases/block_garbled.v line 8: ')' expected, '.' found"]
    block_test::lines [block_test::isolation none] {1 {{isolation: netlist: no file tests/cases/block_isolation_none.v}}}
}

# Rows

test block_rows_passes_by_the_rows {
    block_test::lines [block_test::rows placed.odb] {0 {{rows: placed.odb: 3 pg instances sit on pgdbl rows with VGND at both edges and VPWR across the middle by the unithd rows (no met1 power rails)}}}
}

test block_rows_passes_by_the_rails {
    block_test::lines [block_test::rows grid.odb] {0 {{rows: grid.odb: 3 pg instances sit on pgdbl rows with VGND at both edges and VPWR across the middle by the met1 rails}}}
}

test block_rows_fails_one_row_up {
    block_test::lines [block_test::rows moved.odb] {1 {
        {rows: low (pg_nand2_1_s1) at (2.760, 5.440) R0: no pgdbl row spans y 5.440 to 10.880}
        {rows: low (pg_nand2_1_s1) at (2.760, 5.440) R0: VPWR at its bottom edge y 5.440 by the unithd rows (no met1 power rails), VGND expected}
        {rows: low (pg_nand2_1_s1) at (2.760, 5.440) R0: VGND across its middle y 8.160 by the unithd rows (no met1 power rails), VPWR expected}
        {rows: low (pg_nand2_1_s1) at (2.760, 5.440) R0: VPWR at its top edge y 10.880 by the unithd rows (no met1 power rails), VGND expected}
    }}
    block_test::lines [block_test::rows grid_moved.odb] {1 {
        {rows: low (pg_nand2_1_s1) at (2.760, 5.440) R0: no pgdbl row spans y 5.440 to 10.880}
        {rows: low (pg_nand2_1_s1) at (2.760, 5.440) R0: VPWR (net VDD) at its bottom edge y 5.440 by the met1 rails, VGND expected}
        {rows: low (pg_nand2_1_s1) at (2.760, 5.440) R0: VGND (net VSS) across its middle y 8.160 by the met1 rails, VPWR expected}
        {rows: low (pg_nand2_1_s1) at (2.760, 5.440) R0: VPWR (net VDD) at its top edge y 10.880 by the met1 rails, VGND expected}
    }}
}

test block_rows_fails_outside_the_rails {
    block_test::lines [block_test::rows grid_outside.odb] {1 {
        {rows: last (pg_nand2_1_s0) at (37.720, 13.600) R0: x 37.720 to 39.560 leaves the pgdbl row ROW_2}
        {rows: last (pg_nand2_1_s0) at (37.720, 13.600) R0: no rail at its bottom edge y 13.600 by the met1 rails, VGND expected}
        {rows: last (pg_nand2_1_s0) at (37.720, 13.600) R0: no rail across its middle y 16.320 by the met1 rails, VPWR expected}
        {rows: last (pg_nand2_1_s0) at (37.720, 13.600) R0: no rail at its top edge y 19.040 by the met1 rails, VGND expected}
    }}
}

test block_rows_fails_off_the_site_grid {
    block_test::lines [block_test::rows off_site.odb] {1 {{rows: low (pg_nand2_1_s1) at (2.765, 2.720) R0: x 2.765 is 0.005 past a site of ROW_0}}}
}

test block_rows_fails_past_the_row_end {
    block_test::lines [block_test::rows past_end.odb] {1 {
        {rows: last (pg_nand2_1_s0) at (35.880, 13.600) R0: x 35.880 to 37.720 leaves the pgdbl row ROW_2}
        {rows: last (pg_nand2_1_s0) at (35.880, 13.600) R0: no unithd row at its bottom edge y 13.600 by the unithd rows (no met1 power rails), VGND expected}
        {rows: last (pg_nand2_1_s0) at (35.880, 13.600) R0: no unithd row across its middle y 16.320 by the unithd rows (no met1 power rails), VPWR expected}
        {rows: last (pg_nand2_1_s0) at (35.880, 13.600) R0: no unithd row at its top edge y 19.040 by the unithd rows (no met1 power rails), VGND expected}
    }}
}

# pdngen lays the followpins by the pgdbl rows as well as the unithd rows,
# and puts VPWR on every second VGND rail.
test block_rows_fails_a_grid_built_over_pgdbl_rows {
    block_test::lines [block_test::rows pdngen_over_pgdbl.odb] {1 {
        {rows: high (pg_nand2_1_s2) at (7.360, 8.160) MX: VPWR (net VDD) at its bottom edge y 8.160 by the met1 rails, VGND expected; the unithd rows put VGND there, so the grid disagrees with the rows}
        {rows: last (pg_nand2_1_s0) at (35.420, 13.600) R0: VPWR (net VDD) at its top edge y 19.040 by the met1 rails, VGND expected; the unithd rows put VGND there, so the grid disagrees with the rows}
        {rows: low (pg_nand2_1_s1) at (2.760, 2.720) R0: VPWR (net VDD) at its top edge y 8.160 by the met1 rails, VGND expected; the unithd rows put VGND there, so the grid disagrees with the rows}
    }}
}

test block_rows_fails_what_it_cannot_check {
    block_test::lines [block_test::rows unplaced.odb] {1 {{rows: high (pg_nand2_1_s2) is not placed}}}
    block_test::lines [block_test::rows no_pg.odb] {1 {{rows: no_pg.odb holds no pg instance}}}
    block_test::lines [block_test::rows no_rows.odb] {1 {{rows: no_rows.odb holds no rows}}}
    block_test::lines [block_test::rows none.odb] {1 {{rows: no database none.odb}}}
    set garbled [file join [block_test::databases] garbled.odb]
    set file [open $garbled w]
    puts $file "not a database"
    close $file
    block_test::lines [block_test::rows garbled.odb] {1 {{rows: cannot read garbled.odb: database file is not an OpenDB Database}}}
}
