namespace eval block_repair {
    variable given tests/cases/block_repair_given.v
    variable final tests/cases/block_repair_final.v
}

# Status and output lines of block/repair.tcl, run from the project root.
proc block_repair::check {args} {
    lassign [run $::root [info nameofexecutable] [file join $::root block repair.tcl] {*}$args] status output
    return [list $status [split $output \n]]
}

# A copy of the final case after EDITS, in the run folder NAME.
proc block_repair::edited {name edits} {
    variable final
    return [edited_copy [file join $::root $final] $edits [file join [run_folder block_repair_$name] final.v]]
}

test block_repair_passes_a_repaired_netlist {
    expect [block_repair::check $block_repair::given $block_repair::final fan spread a] [list 0 [list \
        "repair: tests/cases/block_repair_final.v keeps every pg instance of tests/cases/block_repair_given.v\
            as written (2 pg_nand2_1_s1, 1 pg_nand2_1_s2, 1 pg_nor2_1_s0, 1 pg_sleeptie_1)" \
        "repair: the flow inserted 3 buffers and inverters, 3 before pg inputs and 1 after pg outputs" \
        "repair: fan carries 1 inserted buffer to its 3 loads" \
        "repair: spread carries 1 inserted buffer to its 3 loads" \
        "repair: a carries 1 inserted buffer to its 2 loads"]]
}

test block_repair_fails_a_pg_instance_more {
    set path [block_repair::edited clone {
        " sky130_fd_sc_hd__buf_2 rebuffer_1 "
        " pg_nand2_1_s1 spread_gate_clone (.A(net3),\n    .B(b),\n    .SLEEP(tie),\n    .Y(spread));\n sky130_fd_sc_hd__buf_2 rebuffer_1 "
    }]
    expect [block_repair::check $block_repair::given $path] [list 1 [list \
        "repair: $path has 3 pg_nand2_1_s1 where tests/cases/block_repair_given.v has 2"]]
}

test block_repair_fails_a_pg_instance_fewer {
    set path [block_repair::edited removed {
        " pg_nor2_1_s0 third (.A(net1),\n    .B(b),\n    .SLEEP(sleep),"
        " sky130_fd_sc_hd__nor2_1 third (.A(net1),\n    .B(b),"
    }]
    expect [block_repair::check $block_repair::given $path] [list 1 [list \
        "repair: $path has 0 pg_nor2_1_s0 where tests/cases/block_repair_given.v has 1" \
        "repair: third is sky130_fd_sc_hd__nor2_1 in $path, pg_nor2_1_s0 in tests/cases/block_repair_given.v"]]
}

# Two configurations exchanged keep every count.
test block_repair_fails_exchanged_configurations {
    set path [block_repair::edited exchanged {
        " pg_nand2_1_s1 first " " pg_nand2_1_s2 first "
        " pg_nand2_1_s2 second " " pg_nand2_1_s1 second "
    }]
    expect [block_repair::check $block_repair::given $path] [list 1 [list \
        "repair: first is pg_nand2_1_s2 in $path, pg_nand2_1_s1 in tests/cases/block_repair_given.v" \
        "repair: second is pg_nand2_1_s1 in $path, pg_nand2_1_s2 in tests/cases/block_repair_given.v"]]
}

test block_repair_fails_a_net_without_inserted_buffer {
    set path [block_repair::edited unbuffered {
        " rebuffer_1 (.A(fan)," " rebuffer_1 (.A(b)," " pg_nand2_1_s2 second (.A(net1)," " pg_nand2_1_s2 second (.A(fan),"
        " pg_nor2_1_s0 third (.A(net1)," " pg_nor2_1_s0 third (.A(fan),"
    }]
    expect [block_repair::check $block_repair::given $path fan spread] [list 1 [list \
        "repair: fan carries no inserted buffer in $path"]]
}

test block_repair_fails_a_lost_load {
    set path [block_repair::edited lost {" pg_nor2_1_s0 third (.A(net1)," " pg_nor2_1_s0 third (.A(b),"}]
    expect [block_repair::check $block_repair::given $path fan] [list 1 [list \
        "repair: fan no longer reaches third in $path"]]
}

test block_repair_fails_a_net_it_cannot_follow {
    set given $block_repair::given
    set final $block_repair::final
    expect [block_repair::check $given $final nothing] \
        [list 1 [list "repair: $given has no net nothing"]]
    set folder [run_folder block_repair_given_edits]
    set tied [edited_copy [file join $::root $given] {
        "  sky130_fd_sc_hd__dfxtp_1 fan_flop (.CLK(clk), .D(a), .Q(fan));" "  assign fan = 1'b0;"
    } [file join $folder tied.v]]
    expect [block_repair::check $tied $final fan] [list 1 [list "repair: fan in $tied is tied to 1'b0"]]
    set doubled [edited_copy [file join $::root $given] {
        "  pg_sleeptie_1 hold (.LO(tie));" "  pg_sleeptie_1 hold (.LO(tie));\n  pg_sleeptie_1 other (.LO(fan));"
    } [file join $folder doubled.v]]
    expect [lindex [block_repair::check $doubled $final fan] 1 end] "repair: fan in $doubled has 2 drivers"
    set path [block_repair::edited no_driver {" sky130_fd_sc_hd__dfxtp_1 fan_flop " " sky130_fd_sc_hd__dfxtp_1 other_flop "}]
    expect [block_repair::check $given $path fan] \
        [list 1 [list "repair: $path has no fan_flop, which drives fan"]]
}

test block_repair_fails_what_it_cannot_read {
    set given $block_repair::given
    set final $block_repair::final
    expect [block_repair::check $given tests/cases/block_garbled.v] \
        [list 1 [list "repair: netlist: tests/cases/block_garbled.v line 8: ')' expected, '.' found"]]
    expect [block_repair::check tests/cases/block_repair_none.v $final] \
        [list 1 [list "repair: netlist: no file tests/cases/block_repair_none.v"]]
    expect [block_repair::check $given tests/cases/block_isolation_two_modules.v] \
        [list 1 [list "repair: tests/cases/block_isolation_two_modules.v holds 2 modules; the check reads one flat module"]]
    expect [block_repair::check tests/cases/block_isolation_no_pg.v tests/cases/block_isolation_no_pg.v] \
        [list 1 [list "repair: tests/cases/block_isolation_no_pg.v holds no pg cell"]]
    expect [lindex [block_repair::check $given] 0] 2
}

# The nets that block/block.mk names as forcing are nets of block/demo.v
# without a buffer of their own.
test block_repair_forcing_nets_are_in_the_demo {
    set file [open [file join $::root block block.mk]]
    set text [read $file]
    close $file
    if {![regexp -line {^BLOCK_FORCING_NETS := (.+)$} $text -> nets]} {
        error "block/block.mk sets no BLOCK_FORCING_NETS"
    }
    set expected [lmap net $nets {format "repair: %s carries no inserted buffer in block/demo.v" $net}]
    expect [block_repair::check block/demo.v block/demo.v {*}$nets] [list 1 $expected]
}
