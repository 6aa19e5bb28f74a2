# The vuvia library: `make` builds every view, `make check` runs the tests and sign-off.

PDK ?= sky130A
ROOT := $(CURDIR)
CELLS := pg_nand2_1 pg_nor2_1 pg_aoi21_1 pg_oai21_1
TIES := pg_sleeptie_1
CONFIGURATIONS := s0 s1 s2
VARIANTS := $(foreach cell,$(CELLS),$(foreach configuration,$(CONFIGURATIONS),$(cell)_$(configuration)))
ROW_CELLS := $(VARIANTS) $(TIES)
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT_SOURCES := rules/relaxed.tcl $(wildcard pcells/*.tcl) assembly/build.tcl assembly/describe.tcl char/logic.tcl \
	assembly/frame.tcl assembly/place.tcl assembly/wire.tcl assembly/label.tcl assembly/tie.tcl
CORNERS := tt ss
LIBRARY_tt := vuvia__tt_025C_1v80
LIBRARY_ss := vuvia__ss_100C_1v60
CHARACTERISATION_SOURCES := char/characterise.tcl char/deck.tcl char/parse.tcl char/results.tcl \
	char/logic.tcl char/toml.tcl char/liberty_reader.tcl assembly/describe.tcl \
	signoff/vuvia.toml signoff/vuvia.limits.toml
TYPICAL_LIBERTY := build/lib/$(LIBRARY_tt).lib
SYNTHESIS_LIBERTY := build/lib/synth/$(LIBRARY_tt)_virtual.lib

.PHONY: all mag lef verilog gds extract lib synthlib benches datasheets views audit check test signoff kit bench-char clean
.DELETE_ON_ERROR:

all: mag lef lib synthlib verilog benches datasheets block

mag: $(ROW_CELLS:%=build/mag/%.mag)
lef: $(ROW_CELLS:%=build/lef/%.lef)
verilog: $(ROW_CELLS:%=build/verilog/%.v)
gds: $(ROW_CELLS:%=build/gds/%.gds)
extract: $(ROW_CELLS:%=build/extracted/%.spice)
lib: $(foreach corner,$(CORNERS),build/lib/$(LIBRARY_$(corner)).lib)
synthlib: $(SYNTHESIS_LIBERTY)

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

define tie_layout
build/mag/$(1).mag: cells/$(1).tcl $(LAYOUT_SOURCES) | kit
	$$(call magic_run,mag/$(1),CELL=$(1) OUTPUT=$(ROOT)/build/mag,assembly/build.tcl)
	@test -f $$@ || { echo "make: Magic wrote no $$@; see build/run/mag/$(1)/magic.log"; exit 1; }
endef
$(foreach tie,$(TIES),$(eval $(call tie_layout,$(tie))))

build/lef/%.lef: build/mag/%.mag assembly/lef.tcl | kit
	$(call magic_run,lef/$*,CELL=$* INPUT=$(ROOT)/build/mag OUTPUT=$(ROOT)/build/lef,assembly/lef.tcl)
	@test -f $@ || { echo "make: Magic wrote no $@; see build/run/lef/$*/magic.log"; exit 1; }

build/gds/%.gds: build/mag/%.mag assembly/gds.tcl | kit
	$(call magic_run,gds/$*,CELL=$* INPUT=$(ROOT)/build/mag OUTPUT=$(ROOT)/build/gds,assembly/gds.tcl)
	@test -f $@ || { echo "make: Magic wrote no $@; see build/run/gds/$*/magic.log"; exit 1; }

# The netlists that signoff simulates, which the characterisation uses too
$(ROW_CELLS:%=build/extracted/%.spice) &: $(ROW_CELLS:%=build/mag/%.mag) $(ROW_CELLS:%=cdl/%.cdl) signoff/vuvia.toml
	signoff extract signoff/vuvia.toml $(ROW_CELLS) >/dev/null

# One ngspice deck a cell and corner, each in its own run folder
function_of = $(patsubst %_s0,%,$(patsubst %_s1,%,$(patsubst %_s2,%,$(1))))
define characterisation
build/char/$(2)/$(1).tcl: build/extracted/$(1).spice cells/$(call function_of,$(1)).tcl $(CHARACTERISATION_SOURCES) | kit
	@mkdir -p build/char/$(2)
	tclsh char/characterise.tcl $(1) $(2) $$@
endef
$(foreach corner,$(CORNERS),$(foreach variant,$(VARIANTS),$(eval $(call characterisation,$(variant),$(corner)))))

define tie_characterisation
build/char/$(2)/$(1).tcl: build/extracted/$(1).spice cells/$(1).tcl char/tie.tcl $(CHARACTERISATION_SOURCES) | kit
	@mkdir -p build/char/$(2)
	tclsh char/tie.tcl $(1) $(2) $$@
endef
$(foreach corner,$(CORNERS),$(foreach tie,$(TIES),$(eval $(call tie_characterisation,$(tie),$(corner)))))

define liberty
build/lib/$(LIBRARY_$(1)).lib: $(ROW_CELLS:%=build/char/$(1)/%.tcl) $(ROW_CELLS:%=build/lef/%.lef) char/liberty.tcl
	tclsh char/liberty.tcl $$@ $(ROW_CELLS:%=build/char/$(1)/%.tcl)
endef
$(foreach corner,$(CORNERS),$(eval $(call liberty,$(corner))))

$(SYNTHESIS_LIBERTY): $(TYPICAL_LIBERTY) char/virtual.tcl char/liberty_reader.tcl
	tclsh char/virtual.tcl $(TYPICAL_LIBERTY) $@

define model
$(foreach configuration,$(CONFIGURATIONS),build/verilog/$(1)_$(configuration).v) &: cells/$(1).tcl assembly/verilog.tcl assembly/describe.tcl pcells/header.tcl char/liberty_reader.tcl $(TYPICAL_LIBERTY)
	tclsh assembly/verilog.tcl cells/$(1).tcl $(TYPICAL_LIBERTY) build/verilog
endef
$(foreach cell,$(CELLS),$(eval $(call model,$(cell))))

define tie_model
build/verilog/$(1).v: cells/$(1).tcl assembly/verilog.tcl assembly/describe.tcl
	tclsh assembly/verilog.tcl cells/$(1).tcl - build/verilog
endef
$(foreach tie,$(TIES),$(eval $(call tie_model,$(tie))))

# The characterisation of pg_nand2_1 at tt, one deck after another on one core
bench-char: $(foreach configuration,$(CONFIGURATIONS),build/extracted/pg_nand2_1_$(configuration).spice) | kit
	@test -x /usr/bin/time || { echo "make: bench-char needs GNU time at /usr/bin/time"; exit 1; }
	@for configuration in $(CONFIGURATIONS); do \
		taskset -c 0 /usr/bin/time -f "bench-char: pg_nand2_1_$$configuration at tt: %e s, peak %M kB" \
			tclsh char/characterise.tcl pg_nand2_1_$$configuration tt build/bench-char/pg_nand2_1_$$configuration.tcl \
			|| exit 1; \
	done

# The relaxed table and the cut count on every cell, and the cut count on
# the hd twins, which is reported and never gates. A run whose reports
# differ from the committed ones fails, and make views copies them.
AUDIT_SOURCES := audit/tech.tcl audit/run.tcl audit/magic.tcl rules/relaxed.tcl
TWINS := nand2_1 nor2_1 a21oi_1 o21ai_1
TWIN_LAYOUTS := $(TWINS:%=$(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__%.mag)
REPORTS := rules cuts

build/audit/rules.txt: $(ROW_CELLS:%=build/mag/%.mag) audit/rules.tcl $(AUDIT_SOURCES) | kit
	tclsh audit/rules.tcl $@ $(ROW_CELLS:%=build/mag/%.mag)

build/audit/cuts.txt: $(ROW_CELLS:%=build/mag/%.mag) audit/cuts.tcl audit/single_cuts.tcl $(AUDIT_SOURCES) | kit
	tclsh audit/cuts.tcl $@ $(ROW_CELLS:%=build/mag/%.mag) --twins $(TWIN_LAYOUTS)

audit: $(REPORTS:%=build/audit/%.txt)
	@for report in $(REPORTS); do \
		cmp -s build/audit/$$report.txt doc/reports/audit_$$report.txt \
			|| { echo "make: doc/reports/audit_$$report.txt is not this run's report; make views copies it"; exit 1; }; \
	done

# The benches of the datasheets, each run by signoff sim on the extracted
# cells at one corner in a folder of its own, its figures collected into
# build/benches/CORNER/BENCH.txt
BENCHES := hd_comparison wake sleep
BENCH_SOURCES := benches/bench.tcl signoff/vuvia.toml signoff/vuvia.limits.toml \
	$(ROW_CELLS:%=build/mag/%.mag) $(ROW_CELLS:%=cdl/%.cdl)
BENCH_POST_hd_comparison := benches/ratios.tcl lib/$(LIBRARY_tt).lib
BENCH_POST_wake := benches/wake.tcl

define bench_run
build/benches/$(2)/$(1).txt: benches/$(1).sp $(BENCH_POST_$(1)) $(BENCH_SOURCES) | kit
	@rm -rf build/benches/$(2)/$(1) && mkdir -p build/benches/$(2)
	signoff sim signoff/vuvia.toml $(1) --corner $(2) --out build/benches/$(2)/$(1) >build/benches/$(2)/$(1).sim.txt 2>&1 \
		|| { cat build/benches/$(2)/$(1).sim.txt; exit 1; }
	tclsh benches/bench.tcl collect $$@ $(2) build/benches/$(2)/$(1)/spec $(1)
endef
$(foreach corner,$(CORNERS),$(foreach bench,$(BENCHES),$(eval $(call bench_run,$(bench),$(corner)))))

benches: $(foreach corner,$(CORNERS),$(BENCHES:%=build/benches/$(corner)/%.txt))

# One datasheet page a function, with its delay plot and the picture of its
# S1 layout, from the Liberty files in lib/ and the benches' figures
DATASHEET_SOURCES := doc/datasheets.tcl doc/figures.tcl doc/picture.py char/virtual.tcl char/liberty_reader.tcl \
	char/characterise.tcl benches/bench.tcl assembly/describe.tcl signoff/vuvia.toml signoff/vuvia.limits.toml
DATASHEET_BENCHES := wake hd_comparison sleep
define datasheet
build/datasheets/$(1).rst build/datasheets/$(1)_delay.png build/datasheets/$(1)_layout.png &: cells/$(1).tcl \
		$(foreach corner,$(CORNERS),lib/$(LIBRARY_$(corner)).lib $(DATASHEET_BENCHES:%=build/benches/$(corner)/%.txt)) \
		build/gds/$(1)_s1.gds $(DATASHEET_SOURCES) | kit
	tclsh doc/datasheets.tcl build/datasheets $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call datasheet,$(cell))))

datasheets: $(CELLS:%=build/datasheets/%.rst)

# Copy the built views over the committed ones
views: mag lef verilog lib synthlib datasheets $(REPORTS:%=build/audit/%.txt)
	cp $(ROW_CELLS:%=build/mag/%.mag) mag/
	cp $(ROW_CELLS:%=build/lef/%.lef) lef/
	cp $(ROW_CELLS:%=build/verilog/%.v) verilog/
	mkdir -p lib/synth
	cp $(foreach corner,$(CORNERS),build/lib/$(LIBRARY_$(corner)).lib) lib/
	cp $(SYNTHESIS_LIBERTY) lib/synth/
	mkdir -p doc/reports
	for report in $(REPORTS); do cp build/audit/$$report.txt doc/reports/audit_$$report.txt; done
	mkdir -p doc/datasheets
	cp $(foreach cell,$(CELLS),build/datasheets/$(cell).rst build/datasheets/$(cell)_delay.png build/datasheets/$(cell)_layout.png) doc/datasheets/

include block/block.mk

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
	mark=$$(date +%s); $(MAKE) --no-print-directory audit || status=1; \
	echo "time: audit $$(( $$(date +%s) - mark )) s"; \
	mark=$$(date +%s); signoff run signoff/vuvia.toml || status=1; \
	echo "time: signoff $$(( $$(date +%s) - mark )) s"; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
