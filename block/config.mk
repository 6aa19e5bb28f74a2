# ORFS configuration of the demo block. block/block.mk passes the project
# root, the row cells and the typical Liberty file on the command
# line as VUVIA_ROOT, VUVIA_CELLS and VUVIA_LIBERTY.
$(foreach variable,VUVIA_ROOT VUVIA_CELLS VUVIA_LIBERTY,\
	$(if $($(variable)),,$(error block/config.mk: $(variable) is not set; run the flow through block/block.mk)))

export PLATFORM = sky130hd
export DESIGN_NAME = vuvia_demo

# The netlist is structural, so Yosys is skipped.
export SYNTH_NETLIST_FILES ?= $(VUVIA_ROOT)/block/demo.v
export SDC_FILE = $(VUVIA_ROOT)/block/constraint.sdc

# The site LEF goes first, because the cell LEFs name its site.
export ADDITIONAL_LEFS = $(VUVIA_ROOT)/lef/vuvia_site.lef $(VUVIA_CELLS:%=$(VUVIA_ROOT)/build/lef/%.lef)
export ADDITIONAL_LIBS = $(VUVIA_LIBERTY)
export ADDITIONAL_GDS = $(VUVIA_CELLS:%=$(VUVIA_ROOT)/build/gds/%.gds)
export ADDITIONAL_SITES = pgdbl

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
# OR_SEED reaches only the detailed router.
export OR_SEED = 7
export NUM_CORES := $(shell nproc)

# S0, S1 and S2 share one footprint and function, so the resizer would swap
# them as sizes of one cell. dont_use keeps every configuration as written
# and still lets the resizer buffer the nets of the pg cells.
export DONT_USE_CELLS += $(VUVIA_CELLS)
# dont_use does not stop repair_timing from cloning a pg gate that drives a
# critical net (test block_cloning_copies_pg_gates_unless_skipped).
export SKIP_GATE_CLONING = 1
# The floorplan's repair_timing runs before any stage applies DONT_USE_CELLS.
export PRE_FLOORPLAN_TCL = $(VUVIA_ROOT)/block/dont_use.tcl
# A pin swap on a gate that reads a marked net stops the flow with ODB-0372
# or ODB-0373, and OpenROAD has no narrower switch than this one.
export SKIP_PIN_SWAP = 1

# Without dont_touch marks global placement removes the sleep buffers and
# the resizer buffers the outputs of sleeping pg cells.
export POST_SYNTH_TCL = $(VUVIA_ROOT)/block/keep.tcl

# pdngen would lay VDD followpins on the VGND rails of pgdbl rows.
export PRE_PDN_TCL = $(VUVIA_ROOT)/block/pdn_before.tcl
export POST_PDN_TCL = $(VUVIA_ROOT)/block/pdn_after.tcl

# Antenna diodes may join the marked nets.
export PRE_GLOBAL_ROUTE_TCL = $(VUVIA_ROOT)/block/antenna.tcl
export PRE_DETAIL_ROUTE_TCL = $(VUVIA_ROOT)/block/antenna.tcl

# The demo's antenna case: the pins of sleep_far and far_gate's data
export IO_CONSTRAINTS = $(VUVIA_ROOT)/block/pins.tcl
