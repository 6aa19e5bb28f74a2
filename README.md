# vuvia-header

vuvia-header is a SKY130 standard-cell library of fine-grained power-gated complex gates. Each gate is a double-height cell: the logic sits in the lower row, and two pfet_01v8_hvt headers in the upper row switch an internal supply VVDD from VPWR under the pin SLEEP. Every gate comes in three configurations that share one footprint and differ only in contact cuts.

| configuration | VVDD | use |
| --- | --- | --- |
| S0 | tied to VPWR through the bypass cuts | fastest, no leakage saving |
| S1 | switched through one header | least sleep leakage |
| S2 | switched through both headers | between the two in speed |

The cells sit on their own site, pgdbl (0.46 by 5.44 um), whose rows lie over two sky130_fd_sc_hd rows, so the cells abut hd cells in every flip. The layouts are drawn by our Magic Tcl PCells, and the sign-off command judges them against the kit's rules. The design is described in doc/design.rst and its review in doc/design_review.rst.

## Setting up a fresh machine

```sh
make          # builds every view (.mag, LEF, Liberty, Verilog), the benches, the datasheets and the routed demo block under build/
make check    # runs the tests, the audits and sign-off, then prints signoff/pending
```

`make views` copies the built views over the committed ones in mag/, lef/, lib/ and verilog/, the audit reports into doc/reports/ and the datasheets into doc/datasheets/. The sign-off compares the views, and `make audit` the reports, so commit the copies together with the change that made them.

## Audits

Kit DRC and LVS judge the layouts against the kit's rules. Two audits of our own ask more of them, and `make audit` runs both on every cell. audit/rules.tcl checks each spacing and enclosure against the table of relaxed rules in rules/relaxed.tcl, which stands above the kit's minimum. audit/cuts.tcl finds every node that one contact or via cut joins, and passes it only where audit/single_cuts.tcl gives the reason. Both write their reports to build/audit/, and a run fails when a report differs from the one committed in doc/reports/.

## Benches and datasheets

`make benches` runs three ngspice benches of benches/ at tt and ss with `signoff sim`, on the extracted cells, and collects what each prints into build/benches/CORNER/BENCH.txt. hd_comparison sets each pg cell beside its hd twin in one run and prints the ratios of delay, leakage and energy. wake gives the time each S1 and S2 cell takes to wake from its worst start, beside a hand estimate. sleep follows Y while SLEEP is high and after it falls. No row of the specification binds them, and the tests judge them. `make datasheets` writes one page per function into build/datasheets/ from the Liberty files and these figures, with a picture of the layout and a plot of delay against load drawn by KLayout and gnuplot.

## Views

| folder | holds |
| --- | --- |
| mag/ | the layouts, written by Magic from our Tcl PCells |
| lef/ | the LEF abstracts and the site pgdbl |
| lib/ | Liberty at tt (vuvia__tt_025C_1v80.lib) and ss (vuvia__ss_100C_1v60.lib) only, from our ngspice runs. No cold corner is characterised, and at 1.6 V the kit's own cells are slower at -40 C than at 100 C, so the ss file does not bound a block that must work cold. |
| lib/synth/ | the synthesis Liberty, whose areas are virtual; for synthesis only, never for timing sign-off |
| verilog/ | one model per cell, with the Liberty's middle delays in its specify block |

The library holds four functions, each in S0, S1 and S2, and the sleep-tie cell pg_sleeptie_1, whose output LO holds the SLEEP pins of a group that must stay awake.

| cell | function | sites | hd twin |
| --- | --- | --- | --- |
| pg_nand2_1 | Y = !(A & B) | 4 | sky130_fd_sc_hd__nand2_1 |
| pg_nor2_1 | Y = !(A \| B) | 4 | sky130_fd_sc_hd__nor2_1 |
| pg_aoi21_1 | Y = !((A1 & A2) \| B1) | 6 | sky130_fd_sc_hd__a21oi_1 |
| pg_oai21_1 | Y = !((A1 \| A2) & B1) | 6 | sky130_fd_sc_hd__o21ai_1 |

`make block` places and routes the demo block of block/ with OpenROAD-flow-scripts on the sky130hd platform, our cells beside sky130_fd_sc_hd cells, into build/block/, and runs the block's own checks on it. The sign-off's routed check reads its database and GDS.

`make lib` characterises each cell at each corner with one ngspice deck (char/), and `make -j` runs the decks side by side. `make bench-char` runs the three decks of pg_nand2_1 at tt one after another on one core and prints the time and peak memory of each; it needs GNU time at /usr/bin/time.

## Using the cells in an ORFS design

The demo block is also the recipe for a design of your own on the sky130hd platform. We hand ORFS a mapped netlist that instantiates the pg cells in the configuration each should have, with their SLEEP pins on a sleep tree of hd buffers and their outputs behind the kit's lpflow_inputiso cells (block/demo.v is an example). Build the views with `make` and `make gds`, then add these lines to the design's config.mk, with `VUVIA_ROOT` naming this checkout and `VUVIA_CELLS` the cells you use, pg_sleeptie_1 among them.

| variable | value | what it does |
| --- | --- | --- |
| `SYNTH_NETLIST_FILES` | your mapped netlist | hands ORFS the netlist in place of Yosys's, so every pg instance keeps the configuration you chose |
| `ADDITIONAL_SITES` | `pgdbl` | builds pgdbl rows over the unithd rows, for the double-height cells |
| `ADDITIONAL_LEFS` | `$(VUVIA_ROOT)/lef/vuvia_site.lef`, then `$(VUVIA_ROOT)/lef/CELL.lef` of each cell | the site first, because every cell LEF names it |
| `ADDITIONAL_LIBS` | `$(VUVIA_ROOT)/lib/vuvia__tt_025C_1v80.lib` | timing, power and the sleep attributes of the cells |
| `ADDITIONAL_GDS` | `$(VUVIA_ROOT)/build/gds/CELL.gds` of each cell | our layouts, merged into the final GDS |
| `DONT_USE_CELLS` | `+= $(VUVIA_CELLS)` | keeps each instance in its configuration, since the resizer would otherwise swap S0, S1 and S2 as sizes of one cell |
| `PRE_FLOORPLAN_TCL` | `$(VUVIA_ROOT)/block/dont_use.tcl` | applies DONT_USE_CELLS before the floorplan's repair_timing, which ORFS runs before any stage applies it, and stops the flow if the list leaves out a pg cell of the block |
| `SKIP_GATE_CLONING` | `1` | stops repair_timing from copying a pg gate, which dont_use does not prevent |
| `SKIP_PIN_SWAP` | `1` | stops repair_timing from swapping the inputs of a gate, a move that stops the flow where one of the two inputs is a marked net |
| `POST_SYNTH_TCL` | `$(VUVIA_ROOT)/block/keep.tcl` | marks dont_touch the sleep tree, the sleep ties, the isolation cells and the nets into them, and the Y nets of pg cells that can sleep, and nothing else |
| `PRE_PDN_TCL` and `POST_PDN_TCL` | `$(VUVIA_ROOT)/block/pdn_before.tcl` and `$(VUVIA_ROOT)/block/pdn_after.tcl` | hide the pgdbl rows from pdngen, which would otherwise lay VDD on their VGND rails |
| `PRE_GLOBAL_ROUTE_TCL` and `PRE_DETAIL_ROUTE_TCL` | `$(VUVIA_ROOT)/block/antenna.tcl` for both | lifts the marks of the nets while antenna repair runs, so that it can join a diode to a marked net |

The resizer stays free to buffer every net into a pg input and out of an awake pg output, as it does for hd cells. It leaves the marked nets as written, so the sleep tree must be buffered in the netlist you give, and an output that can sleep drives only its isolation cell and pg cells of its own sleep domain. keep.tcl reads block/netlist.tcl beside it, so use the hooks where they lie in the checkout.

A larger block stopped the flow in three places that the first demo block never reached, and three lines of the table are the fixes (G1 to G3 in "vuvia-header: design review table"). In two of the three OpenROAD raised an error, ODB-0372 or ODB-0373, where a move would take a pin off a dont_touch net or join one to it, rather than skip the move.

- ORFS's floorplan runs repair_timing on a block that misses its clock, sizeup among its moves, and only later stages apply DONT_USE_CELLS. S0, S1 and S2 share one footprint, so the floorplan turned sleeping cells into S0 cells, which never sleep. block/dont_use.tcl applies the list first.
- A pin swap on a gate that reads a sleeping net moves that net to another pin, which stops the flow. OpenROAD has no switch for the pin swaps of one gate, and a dont_touch mark on the gate would also forbid buffers before its other inputs, which stopped a design in global placement before (R25). So SKIP_PIN_SWAP turns pin swaps off for the whole block. On the demo block this costs no slack. We ran `make block` once more with pin swaps on and the 35 gates that read a marked net marked dont_touch in their place, and repair_timing swapped no pin in any stage, because the one path that misses the clock runs through those gates. That run ended at -1.162 ns of setup slack, against -1.110 ns for the recipe, a difference of placement, since neither run swapped a pin. A block whose failing paths run through hd gates gives up what pin swaps would gain there, which we have not measured.
- Antenna repair joins diodes to the nets it repairs, and a long sleep branch or sleeping output may need one. A diode is no powered reader and antenna repair inserts nothing else, so block/antenna.tcl lifts the marks of the nets for each antenna repair, in the global route stage and after detailed routing, and sets them again after it. The cells keep their marks throughout.

After the flow, three of the demo's checks read your block as well.

| command | what it asks |
| --- | --- |
| `tclsh $VUVIA_ROOT/block/isolation.tcl 6_final.v` | every output that can sleep reaches a powered input only through an isolation cell of its own domain |
| `tclsh $VUVIA_ROOT/block/repair.tcl NETLIST 6_final.v [NET ...]` | every pg instance of your netlist keeps its master, and each NET carries a buffer the flow inserted |
| `DATABASE=6_final.odb openroad -no_init -exit $VUVIA_ROOT/block/rows.tcl` | every pg cell sits on a pgdbl row with VGND at its edges and VPWR across its middle |

## Tools

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `make check` runs `signoff run signoff/vuvia.toml`, and the last line it prints decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

The other tools are used where they lie, with the kit under `$PDK_ROOT` (the kit sky130A by default, or `make PDK=...`).

| tool | used for | version check |
| --- | --- | --- |
| Magic | layout, GDS, LEF and the audits | `magic -dnull -noconsole --version` |
| netgen | LVS, through signoff | `netgen -batch quit` |
| ngspice | characterisation, and simulation through signoff and the benches | `ngspice --version` |
| KLayout | DRC through signoff, the GDS tests and the pictures of the block and the cells | `klayout -v` |
| gnuplot | the plots of the datasheets (Debian's gnuplot-nox) | `gnuplot --version` |
| OpenROAD-flow-scripts | the demo block, in `$FLOW_HOME` | `openroad -version` |
| OpenSTA | the test that reads the Liberty files' fanout | `sta -version` |
| Tcl | the build and the tests | `echo 'puts [info patchlevel]' \| tclsh` |

.ci/run installs the Debian packages it uses, prints these versions, runs `make check` and prints the time of each part.
