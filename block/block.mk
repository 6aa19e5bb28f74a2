# The demo block through ORFS, from scratch in build/block/flow on each run.
# The top Makefile includes this file.

BLOCK_CELLS = $(ROW_CELLS)
BLOCK_FLOW := build/block/flow
BLOCK_RESULTS := $(BLOCK_FLOW)/results/sky130hd/vuvia_demo/base
# The nets of block/demo.v that the resizer must buffer
BLOCK_FORCING_NETS := broadcast spread
BLOCK_SOURCES := block/demo.v block/config.mk block/constraint.sdc block/keep.tcl block/pdn_before.tcl block/pdn_after.tcl \
	block/dont_use.tcl block/antenna.tcl block/pins.tcl block/check.tcl block/rows.tcl block/cells.tcl block/isolation.tcl \
	block/repair.tcl block/netlist.tcl signoff/vuvia.toml \
	lef/vuvia_site.lef $(BLOCK_CELLS:%=build/lef/%.lef) $(BLOCK_CELLS:%=build/gds/%.gds) $(TYPICAL_LIBERTY)
# ORFS's own Makefile is not safe under -j, so the flow runs its stages one
# after another, each on NUM_CORES threads.
ORFS = $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(ROOT)/block/config.mk \
	VUVIA_ROOT=$(ROOT) VUVIA_CELLS="$(BLOCK_CELLS)" VUVIA_LIBERTY=$(ROOT)/$(TYPICAL_LIBERTY)

.PHONY: block
block: build/block/6_final.odb build/block/6_final.gds

build/block/6_final.odb build/block/6_final.gds &: $(BLOCK_SOURCES)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make: FLOW_HOME ($(FLOW_HOME)) holds no ORFS Makefile"; exit 1; }
	@rm -rf $(BLOCK_FLOW) build/block/6_final.odb build/block/6_final.gds && mkdir -p $(BLOCK_FLOW)
	@mark=$$(date +%s); \
	cd $(BLOCK_FLOW) && $(ORFS) WORK_HOME=$(ROOT)/$(BLOCK_FLOW) finish >flow.log 2>&1 \
		|| { tail -20 flow.log; echo "make: ORFS failed; see $(BLOCK_FLOW)/flow.log"; exit 1; }; \
	echo "time: block flow $$(( $$(date +%s) - mark )) s"
	@BLOCK_RESULTS=$(BLOCK_RESULTS) openroad -no_init -no_splash -exit -threads 1 block/check.tcl >$(BLOCK_FLOW)/check.log 2>&1 \
		|| { grep '^check' $(BLOCK_FLOW)/check.log; echo "make: block/check.tcl failed; see $(BLOCK_FLOW)/check.log"; exit 1; }
	@grep '^check:' $(BLOCK_FLOW)/check.log
	@DATABASE=$(BLOCK_RESULTS)/6_final.odb openroad -no_init -no_splash -exit -threads 1 block/rows.tcl >$(BLOCK_FLOW)/rows.log 2>&1 \
		|| { grep '^rows' $(BLOCK_FLOW)/rows.log; echo "make: block/rows.tcl failed; see $(BLOCK_FLOW)/rows.log"; exit 1; }
	@grep '^rows:' $(BLOCK_FLOW)/rows.log
	tclsh block/cells.tcl signoff/vuvia.toml block/demo.v
	tclsh block/cells.tcl signoff/vuvia.toml $(BLOCK_RESULTS)/6_final.v
	tclsh block/repair.tcl block/demo.v $(BLOCK_RESULTS)/6_final.v $(BLOCK_FORCING_NETS)
	tclsh block/isolation.tcl $(BLOCK_RESULTS)/6_final.v
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/
