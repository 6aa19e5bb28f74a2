# The vuvia library: `make` builds every view, `make check` runs the tests and sign-off.

PDK ?= sky130A
ROOT := $(CURDIR)
CELLS := pg_nand2_1
CONFIGURATIONS := s0 s1 s2
VARIANTS := $(foreach cell,$(CELLS),$(foreach configuration,$(CONFIGURATIONS),$(cell)_$(configuration)))
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT_SOURCES := rules/relaxed.tcl $(wildcard pcells/*.tcl) assembly/build.tcl assembly/describe.tcl \
	assembly/frame.tcl assembly/place.tcl assembly/wire.tcl assembly/label.tcl

.PHONY: all mag lef verilog gds views check test signoff kit clean
.DELETE_ON_ERROR:

all: mag lef verilog

mag: $(VARIANTS:%=build/mag/%.mag)
lef: $(VARIANTS:%=build/lef/%.lef)
verilog: $(VARIANTS:%=build/verilog/%.v)
gds: $(VARIANTS:%=build/gds/%.gds)

kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "make: no kit '$(PDK)' under PDK_ROOT ($(PDK_ROOT)): $(MAGICRC) is missing"; exit 1; }

# One Magic run a job, each in its own folder under build/run
define magic_run
	@rm -rf build/run/$(1) && mkdir -p build/run/$(1)
	@cd build/run/$(1) && $(2) $(MAGIC) $(ROOT)/$(3) </dev/null >magic.log 2>&1 \
		|| { grep -A3 '^[a-z]*: ' magic.log || tail -5 magic.log; exit 1; }
endef

define layout
build/mag/$(1)_$(2).mag: cells/$(1).tcl $(LAYOUT_SOURCES) | kit
	$$(call magic_run,mag/$(1)_$(2),CELL=$(1) CONFIGURATION=$(2) OUTPUT=$(ROOT)/build/mag,assembly/build.tcl)
	@test -f $$@ || { echo "make: Magic wrote no $$@; see build/run/mag/$(1)_$(2)/magic.log"; exit 1; }
endef
$(foreach cell,$(CELLS),$(foreach configuration,$(CONFIGURATIONS),$(eval $(call layout,$(cell),$(configuration)))))

build/lef/%.lef: build/mag/%.mag assembly/lef.tcl | kit
	$(call magic_run,lef/$*,CELL=$* INPUT=$(ROOT)/build/mag OUTPUT=$(ROOT)/build/lef,assembly/lef.tcl)
	@test -f $@ || { echo "make: Magic wrote no $@; see build/run/lef/$*/magic.log"; exit 1; }

build/gds/%.gds: build/mag/%.mag assembly/gds.tcl | kit
	$(call magic_run,gds/$*,CELL=$* INPUT=$(ROOT)/build/mag OUTPUT=$(ROOT)/build/gds,assembly/gds.tcl)
	@test -f $@ || { echo "make: Magic wrote no $@; see build/run/gds/$*/magic.log"; exit 1; }

define model
$(foreach configuration,$(CONFIGURATIONS),build/verilog/$(1)_$(configuration).v) &: cells/$(1).tcl assembly/verilog.tcl assembly/describe.tcl pcells/header.tcl
	tclsh assembly/verilog.tcl cells/$(1).tcl build/verilog
endef
$(foreach cell,$(CELLS),$(eval $(call model,$(cell))))

# Copy the built views over the committed ones
views: mag lef verilog
	cp $(VARIANTS:%=build/mag/%.mag) mag/
	cp $(VARIANTS:%=build/lef/%.lef) lef/
	cp $(VARIANTS:%=build/verilog/%.v) verilog/

test: all
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/vuvia.toml

# Views, tests and sign-off, each timed; the list of open items last
check:
	@status=0; \
	mark=$$(date +%s); $(MAKE) --no-print-directory all gds || status=1; \
	echo "time: views $$(( $$(date +%s) - mark )) s"; \
	mark=$$(date +%s); tclsh tests/run.tcl || status=1; \
	echo "time: tests $$(( $$(date +%s) - mark )) s"; \
	mark=$$(date +%s); signoff run signoff/vuvia.toml || status=1; \
	echo "time: signoff $$(( $$(date +%s) - mark )) s"; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
