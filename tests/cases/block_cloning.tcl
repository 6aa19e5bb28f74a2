# Prints the pg instances of tests/cases/block_cloning.v after
# repair_timing -setup with the extra flags of REPAIR_FLAGS:
#   ROOT=. REPAIR_FLAGS=-skip_gate_cloning openroad -threads 1 -no_init -no_splash -exit tests/cases/block_cloning.tcl

set platform [file join $env(FLOW_HOME) platforms sky130hd]
read_lef [file join $platform lef sky130_fd_sc_hd.tlef]
read_lef [file join $platform lef sky130_fd_sc_hd_merged.lef]
read_lef [file join $env(ROOT) lef vuvia_site.lef]
foreach path [lsort [glob [file join $env(ROOT) lef pg_*.lef]]] {
    read_lef $path
}
read_liberty [file join $platform lib sky130_fd_sc_hd__tt_025C_1v80.lib]
read_liberty [file join $env(ROOT) lib vuvia__tt_025C_1v80.lib]
read_verilog [file join $env(ROOT) tests cases block_cloning.v]
link_design block_cloning

# A clock fast enough that both pg outputs are critical
create_clock -name clk -period 1.2 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]

# Placement
initialize_floorplan -utilization 30 -aspect_ratio 1 -core_space 5 \
    -site unithd -additional_sites pgdbl
source [file join $platform make_tracks.tcl]
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
source [file join $platform setRC.tcl]
estimate_parasitics -placement

# Repair with every pg master dont_use
set masters {}
foreach cell [get_lib_cells vuvia__tt_025C_1v80/*] {
    lappend masters [get_name $cell]
    set_dont_use $cell
}
repair_design
repair_timing -setup {*}$env(REPAIR_FLAGS)

set count 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [[$instance getMaster] getName]
    if {$master in $masters} {
        puts "pg_instance [$instance getName] $master"
        incr count
    }
}
puts "pg_instances $count"
