=====================================
vuvia-header: design review table
=====================================

This table follows each finding of the plan's review ("Design review of the architecture") and of the review cases that came later, from the failing case to the test or run that covers it. Findings R1 to R12 are the plan review's. R13 to R18 came from sign-off runs of our first build and from reading its layout, R19 and R20 from the tests of the characterisation, R21 from the demo block, R22 to R24 from the sign-off runs and the demo block of the three functions that joined pg_nand2_1 in step 4, R25 to R27 from running the block recipe on a design that is not ours, R28 and R29 from the audits of step 5, and R30 from a review of the documents. C1 to C3 are the cases of the second review of the plan. G1 to G3 are the plan's findings of the scale case ("Design review of the architecture", "Findings of the scale case"), a block of 1290 pg cells that is not in this repository, each with a case of our own in the demo block. A finding whose part is not built yet names the step of the plan ("vuvia-header: architecture", Order of work) that builds it, and stays in signoff/pending until its test exists.

Unless a row says otherwise, "the sign-off run" is ``signoff run signoff/vuvia.toml`` on the row cells, as ``make check`` runs it.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - header poly 0.115 um above the logic poly where the gates share x
     - blocker
     - header pdiff from 3.07 um, so its poly starts 0.25 um above the logic poly at 2.67 um
     - the sign-off run's drc (kit KLayout deck and Magic's full rules) passes on S0, S1 and S2; "vuvia-header: design of the cells" gives the stack as drawn. ``make audit`` finds no spacing of the relaxed table below our value in any of the 13 cells (doc/reports/audit_rules.txt).
   * - R2
     - nMOS poly 0.19 um from hd poly in the row below
     - minor
     - ndiff from 0.255 um, poly from 0.105 um
     - the sign-off run's abutment, where each cell meets itself and others across both VGND rails, and the sign-off run's routed check, whose Magic and KLayout DRC pass on the demo block with 57 pg cells in rows beside hd rows ("vuvia-header: design of the cells", "The demo block")
   * - R3
     - an inner gate's contact pad 0.24 um from its neighbours at a 0.46 pitch
     - major
     - the inner contact keeps poly.2 from both neighbouring gate lines, which takes 0.48 of gate pitch around it if it sits on its gate, or 0.46 on one side where it leans to the other; cells whose contacts all go outward take 0.46 (R15). pg_aoi21_1 (A1 inner) and pg_oai21_1 (A1 inner) place the contact by assembly/wire.tcl's search, and both take 6 sites, the fewest that hold it ("vuvia-header: design of the cells", "The first-release functions")
     - the sign-off run's drc (kit KLayout deck and Magic's full rules) and abutment pass on pg_aoi21_1 and pg_oai21_1 in S0, S1 and S2. Test wire_pad_fits_refuses_past_poly_spacing refuses a contact 5 nm closer to a neighbouring gate line than poly.2 allows. ``make audit`` finds no poly.2 below 0.25 um in any of the 13 cells, and tests audit_rules_poly_2_past and audit_rules_poly_2_kit show that it finds one at 0.245 and 0.21 um.
   * - R4
     - the description check accepted rows whose gate orders differ
     - major
     - assembly/describe.tcl refuses such a description with cell, row and column
     - test describe_refuses_gate_order, with the case tests/cases/describe_gate_order.tcl
   * - R5
     - Magic writes kit cut spacing from any contact area
     - major
     - every licon and mcon is its own 0.17 um tile at our spacing
     - audit/rules.tcl checks licon.2, ct.2 and via.2, and the enclosures of the cuts, on the cut layers that Magic writes, and ``make audit`` finds none below our value in the 13 cells. Tests audit_rules_licon_2_area, audit_rules_ct_2_area and audit_rules_via_2_area: a single contact area that Magic writes as two cuts at the kit's spacing fails, and two contacts of their own at our spacing pass (audit_rules_licon_2_at).
   * - R6
     - VPWR rail mcons at every site would short VVDD
     - minor
     - the VPWR rail carries no mcon of its own, only the header source pair and site B
     - the sign-off run's lvs of S1 and S2, and the fault s1_with_bypass below, which LVS catches
   * - R7
     - the wake-up measure never triggers, and its hand check is 4 to 6 times off
     - major
     - measure from VVDD and Y discharged to Y at 90 %, and check against the mean current of the headers in series with the pull-up stack over the swing of Y; see also C3
     - the wake-up bench benches/wake.sp, run by ``make benches`` (``signoff sim signoff/vuvia.toml wake --corner tt`` and ``--corner ss``) on every S1 and S2 cell in every state where Y is 1. The estimate lies within 0.93 to 1.10 of the simulation at the middle load and within 0.99 to 1.01 at the largest ("vuvia-header: design of the cells", "Wake-up"). Tests wake_bench_estimate_tt and wake_bench_estimate_ss hold it between 0.85 and 1.2
   * - R8
     - signoff's logic check fails S1 and S2 in sleep
     - major
     - the Verilog model gives Y as x while SLEEP is high, and signoff/vuvia.toml gives the cells legal = "!SLEEP"
     - the sign-off run's logic check passes all three cells at tt and ss with SLEEP held low, and its liberty and arcs checks pass. The sleep bench benches/sleep.sp judges every S1 and S2 cell asleep and after SLEEP falls, in test sleep_judge_built_benches
   * - R9
     - gmin sets sleep leakage and the sleeping VVDD
     - minor
     - one set of simulator options in the configuration's [spice], read by the harness, the benches and signoff, with gmin 1e-18, because at 1e-15 the sleep leakage of S1 with A and B low is still 18 % above its value at 1e-18 ("vuvia-header: design of the cells", "Characterisation")
     - test char_gmin: no sleeping state of S1 or S2 at tt moves by more than 1.2 % when gmin drops from 1e-18 to 1e-21
   * - R10
     - hd load grids differ by function
     - minor
     - each cell takes its twin's slew and load axes at each corner
     - test char_load_axis_is_twins, on every table of lib/ at tt and ss
   * - R11
     - CI time on 2 cores far past 60 minutes
     - major
     - .ci/run prints the time of each part, and a shortfall is a row of signoff/pending
     - the timed .ci/run of each landing
   * - R12
     - a hvtp gap at the side edges
     - minor
     - Magic derives HVTP from the header gates only, so the cell carries a mask hint that runs it from side edge to side edge, 2.72 to 4.19 um, as hd's
     - the sign-off run's abutment, in every flip
   * - R13
     - the plan's nwell, raised to 4.27 um and set back 0.20 um from each side edge, leaves a notch 0.40 um wide between two of our cells (nwell.2a and Magic's hvi.5), and its corner comes 0.115 um from the header pdiff (Magic's diff/tap.8)
     - blocker
     - the nwell ends at hd's 4.135 um everywhere, so the header pdiff ends at 3.93 um and the headers are W 0.86 instead of 1.0
     - the first build's sign-off run failed abutment with nwell.2a at 28 places and hvi.5 at 54, and drc with diff/tap.8; the sign-off run passes both now
   * - R14
     - Magic derives NSDM, PSDM and HVTP from the devices, so they stop short of the side edges and leave gaps under 0.38 um to hd's implants
     - blocker
     - mask hints to hd's extents, written into the saved .mag by assembly/build.tcl, because Magic 8.3.629 saves hints set in a session as empty strings
     - the first build failed drc and abutment with nsdm.1 and psdm.1; the sign-off run passes both now
   * - R15
     - NSDM over our ndiff rises to 1.03 um, 0.365 um below a tap cell's NSDM, so it cannot reach the side edges, and two of our cells then leave a gap of 0.34 um
     - blocker
     - ndiff stays 0.315 um from the side edges, which fits pg_nand2_1 in 4 sites at a 0.46 pitch (licon.11 on each side of the cut)
     - a build at 0.48 failed abutment with nsdm.1 at 27 places; the sign-off run passes now
   * - R16
     - Magic's full rules ask for 0.08 um of poly past a licon on two opposite sides (licon.8a), which the relaxed table lacked
     - major
     - row licon.8a, kit 0.08, ours 0.10, used by the gate and SLEEP pads
     - the first build failed drc with licon.8a at 12 places a cell; test relaxed_rows_at_least_kit
   * - R17
     - gencell centres the device, so W 0.865 came out 0.87 um, which LVS accepted within 1 % while the nwell around it fell to 0.195 um
     - major
     - fet.tcl refuses a width that is no whole number of 10 nm
     - test fet_refuses_width_off_10nm_grid
   * - R18
     - in a row of parallel nMOS (pg_nor2_1's VGND A Y B VGND), neighbouring contacted columns take li1 0.33 um wide to meet li.5 near the rail, which leaves 0.13 um between them at a 0.46 pitch
     - major
     - where two contacted nMOS columns stand closer than 0.53 um, li1 surrounds one licon of each on both sides and the other along the column, and the two stagger: a VGND column, whose li1 runs down into the rail, widens at its upper licon, a column whose li1 rises into the band at its lower one. The widenings then stand 0.21 um apart across and 0.23 um diagonally. assembly/wire.tcl refuses a cell where two close columns would widen at the same licon, and no table row is lowered.
     - the sign-off run's drc and abutment pass on pg_nor2_1 (VGND A Y B VGND at 0.46) in S0, S1 and S2, where the stagger holds VGND and Y 0.46 apart. pg_aoi21_1 took the same stagger at 0.46 in its first build, which passed drc, and now keeps 0.53 between Y and VGND because a raised Y landing left B1 unreachable (R23); tests wire_widenings_refuses_plain_pair_at_pitch and wire_widenings_refuses_plain_pair_past_close refuse two plain columns 0.46 and 0.525 um apart, and wire_widenings_plain_pair_at_close accepts them at 0.53
   * - R19
     - the plan's hand check of sleep leakage, the header's off current at the solved VVDD plus the junction current of the VVDD and Y diffusions, comes out 2.1 times below the simulated current of pg_nand2_1_s1 at tt with one input high and 807 times below with both high
     - minor
     - the gate-induced drain leakage of the logic pull-ups whose gate is at VDD, which no header cuts, joins the hand sum. With A and B high it is about 98 % of the sleeping cell's current, so S1 and S2 leak alike at tt.
     - test leakage_sleep_by_hand_A0B0 passes; leakage_sleep_by_hand_A0B1, _A1B0 and _A1B1 of the plan's form stay in tests/misses; tests leakage_sleep_by_hand_with_gidl_* add the term and pass in all four states, within 2.1 %
   * - R20
     - 2.4 ns after SLEEP rises, Y of pg_nand2_1_s1 at tt sits at 1.84 V with A and B low, above VPWR, because the SLEEP edge couples into the floating VVDD. A probe deck with A and B high, not kept, put VVDD at 1.94 V.
     - minor
     - the sleep bench measures the overshoot in every state, 40 to 69 mV at tt and 29 to 49 mV at ss, and benches/sleep_judge.tcl bounds Y at 0.1 V past either rail, where Y's drain junctions pass currents of the order of a sleeping cell's leakage
     - test sleep_judge_built_benches on the run of ``make benches``; test sleep_judge_strict_rails, which allows no overshoot, stays in tests/misses
   * - R21
     - with pgdbl rows in the floorplan, pdngen lays the met1 followpins by every row's orientation, so VDD lands on every second VGND line of the block and shorts hd cells too (418 unconnected instances in the first trial of the demo block)
     - major
     - block/pdn_before.tcl takes the pgdbl rows out while the platform's grid is built, and block/pdn_after.tcl puts them back
     - block/rows.tcl judges the rails under every pg cell of the routed block; test block_rows_fails_a_grid_built_over_pgdbl_rows keeps the failing grid as a case
   * - R22
     - in the first sign-off run of the three functions, the internal energy of B1 of pg_aoi21_1 where Y stays low (A1 and A2 high) came out -0.019 fJ for rise plus fall at the least slew and load, where signoff's arcs check, which starts each edge from its operating point, gave 2.23 fJ. B1 leaves n1 floating, and the harness's fall started where its rise had left n1 at 0 V, while at rest n1 stands high and dumps its charge when B1 falls.
     - major
     - char/deck.tcl gives the fall of an input that leaves the output where it is a transient of its own, from the operating point with the input high. SLEEP keeps one transient, because its fall from rest would be a wake-up.
     - the first sign-off run of the three functions failed arcs on B1 of pg_aoi21_1 at tt and ss in all three configurations (6 items); the sign-off run's arcs passes all 484 items now
   * - R23
     - a gate contact under met1 of its own cell cannot be reached: the first demo block with pg_aoi21_1, whose Y crossed the band in met1 over B1's contact, stopped in global routing with "No access point" for B1 of four instances
     - major
     - assembly/wire.tcl places each gate contact so that the met1 of an mcon anywhere on its li1 keeps the kit's m1.2 from the cell's met1 in the band, and moves a met1 crossing to a lane along a side edge where the contacts do not fit under its pMOS landing. A second block, whose rule asked for one such place at one end of the contact, failed global routing the same way.
     - ``make block`` routes the block with every pg cell; tests wire_pad_fits_at_kit_metal_spacing_right and wire_pad_fits_refuses_past_kit_metal_spacing_right, and their _left and two-licon variants
   * - R24
     - Magic writes NPC 0.1 around a poly licon, and hd's NPC reaches its side edges, so a gate contact 0.24 um from a side edge failed npc.2 (0.27) against hd cells in abutment, 23 times
     - minor
     - a gate contact's licons keep 0.37 um from both side edges
     - the sign-off run's abutment passes on all twelve pg cells; tests wire_pad_fits_at_npc_edge_* and wire_pad_fits_refuses_past_npc_edge_*
   * - R25
     - block/keep.tcl marked every pg gate and its Y net dont_touch, so no net into a pg input could be buffered. A design of 79 hd gates swapped for pg cells, which is not in this repository and was run with block/config.mk where we did not repeat it, stopped in global placement with "[ERROR RSZ-3006] Failed to insert buffer before loads", its load pin on a kept pg gate. The demo block never needed such a buffer.
     - major
     - keep.tcl marks only the sleep tree, the sleep ties, the isolation cells and the nets into them, and the Y nets of pg cells that can sleep; DONT_USE_CELLS keeps the configurations. The demo block gains the nets ``broadcast`` (a flip-flop into 24 sleeping pg inputs) and ``spread`` (an awake pg output into 24 pg inputs), which the resizer must buffer.
     - ``make block``: block/repair.tcl finds every pg instance as written and an inserted buffer on both nets, and block/check.tcl and block/isolation.tcl pass ("vuvia-header: design of the cells", "The demo block"); test block_keep_marks_what_must_not_change; the cases of block/repair.tcl in tests/test_block_repair.tcl
   * - R26
     - our Liberty files carried no default_fanout_load, so OpenSTA counted each of our inputs as no fanout: with set_max_fanout 16, ``report_check_types -max_fanout`` found no violation on a net into 24 pg inputs and the resizer left it alone
     - minor
     - char/liberty.tcl writes default_fanout_load 1, as hd's Liberty has it
     - test char_liberty_inputs_count_toward_max_fanout (17 pg inputs violate a limit of 16, 16 do not, at tt and ss); the demo block's resizer reports 2 fanout violations and buffers both nets
   * - R27
     - with every pg master dont_use, ``repair_timing -setup`` still cloned a pg_nand2_1_s0 that drives a critical net of 30 flip-flops, as a second pg_nand2_1_s0, which changes the pg count of a block
     - minor
     - block/config.mk sets SKIP_GATE_CLONING. Pin swapping stayed on, because it exchanges only commutative inputs and leaves the master alone, until G1 turned it off.
     - test block_cloning_copies_pg_gates_unless_skipped (two gates become four by default and stay two with -skip_gate_cloning); block/repair.tcl on the demo block
   * - R28
     - Magic measures a corner by the larger of its two offsets, so pg_nor2_1's staggered li1 widenings (R18), 0.13 um across and 0.19 um up from each other and 0.23 um apart, broke li.3 (0.20 um) at two corners in each configuration
     - minor
     - audit/rules.tcl measures corners by their distance (Magic's ``drc euclidean on``), which is how the stagger was drawn ("vuvia-header: design of the cells", "Wiring"). Kit DRC still measures them Magic's way at the kit's values.
     - tests audit_rules_li_3_corner_x130_y190 and _x190_y130 (0.230 um) pass, audit_rules_li_3_corner_x140_y140 (0.198 um) and _x195_y040 (0.199 um) fail; ``make audit`` on pg_nor2_1
   * - R29
     - the kit's tech file states poly.7 (diffusion past a gate) and diff/tap.8 (nwell around pdiff) without pfet_01v8_hvt, the device of our headers, so an audit of those statements alone passed a header with 0.265 um of diffusion past its gate
     - major
     - audit/rules.tcl adds pfethvt beside pfet in poly.7's statements, and states difftap.8 again on Magic's CIF layers over the diffusion and channels of every pFET
     - tests audit_rules_poly_7_hvt_past_framed and audit_rules_difftap_8_hvt_channel_framed fail as the same cases drawn with pfet_01v8 do; test audit_rules_adds_pfethvt_to_poly_7
   * - R30
     - the documents gave Y above VPWR in sleep, the ss Liberty as slow bound and S0's ss leakage beside hd's nand2_1 without their conditions
     - minor
     - each names its condition: held inputs, two corners only, the kit's Liberty
     - none, documents only
   * - C1
     - an S0 gate read by a sleeping S1 or S2 gate draws microamps through its whole sleep
     - major
     - a cell that stays powered during sleep, S0 on the same SLEEP net included, reads a pg output only through an isolation cell; "vuvia-header: design of the cells" says so. block/isolation.tcl finds every switchable output that reaches a powered input unisolated in a mapped netlist.
     - bench sleep_crowbar, below; block/isolation.tcl on the demo block's final netlist in ``make block``, and its cases in tests/test_block.tcl (an S1 output into a flip-flop, into an S0 cell, into another sleep domain, and an isolation cell on the wrong domain, each failing)
   * - C2
     - sleep leakage counted at VPWR alone misses the n-well current through VPB
     - major
     - the leakage bench of the specification's rows, Liberty and the datasheets count VPWR and VPB together
     - bench sleep_well_current, below; the bench leakage prints the specification's rows as that sum, and the Liberty files give it for every state. The datasheets in doc/datasheets/ give the same sum awake and asleep.
   * - C3
     - wake-up has no Liberty arc and no Verilog path, and the datasheet's figure at the middle load hides a wake-up about 11 times longer at the largest load
     - major
     - wake-up from SLEEP falling to Y as a Liberty arc over the slew and load grid and a Verilog path delay, and the largest load's figure on the datasheet
     - bench wake_load, below; the Liberty arc of S1 and S2 at tt and ss, compared at the middle point with a deck written directly in test point_pg_nand2_1_s1_wake; the Verilog path in test verilog_delays_are_liberty_middle_entries. The datasheets in doc/datasheets/ give the wake-up bench's time at the middle and the largest load.
   * - G1
     - in the scale case, CTS's repair_timing swapped the inputs of a sleeping pg_aoi21_1_s2 whose A2 reads the marked Y net of a sleeping pg_aoi21_1_s1, and OpenROAD stopped with "[ERROR ODB-0373] Attempt to connect iterm to dont_touch net" instead of skipping the move. The demo's chain of 36 sleeping gates, each reading the one before on its slower commutative input, stops the floorplan's repair_timing with "[ERROR ODB-0372] Attempt to disconnect iterm chain_20/A of dont_touch net chain[20]" when pin swaps are on.
     - major
     - block/config.mk sets SKIP_PIN_SWAP. OpenROAD has no switch for the pin swaps of one gate, and dont_touch on the gates that read marked nets would forbid buffers before their other inputs (R25). A probe ``make block`` with pin swaps on and the chain's 35 reading gates marked dont_touch in their place swapped no pin in any stage and ended at -1.162 ns of setup slack, against -1.110 ns for the recipe, so on the demo block the switch costs no slack.
     - ``make block`` completes with the chain in the block. Test block_recipe_swapping_pins_stops_on_the_chain applies tests/faults/block_pin_swap.patch to a copy and finds the flow stopped with ODB-0372 or ODB-0373 on one net of the chain.
   * - G2
     - in the scale case, detailed routing finished with no violation and its antenna repair stopped with "[ERROR ODB-0373] Attempt to connect iterm to dont_touch net sleep_branch[85]", where a diode would join a long sleep branch. In the demo, ``sleep_far`` runs 84 um down met4 from its pin at the top edge to the SLEEP pin of far_gate. By hand, 84.2 um of met4, 0.8 um thick, has 135 um2 of side wall, 522 times the 0.258 um2 of the gate, over the 400 the kit allows a net without diffusion. Global routing's antenna repair cannot hop a met4 wire two layers up, so it needs a diode, and it stopped with ODB-0373 on ``sleep_far``.
     - major
     - block/antenna.tcl, which ORFS sources before global and before detailed routing, wraps repair_antennas so that it lifts the marks of the nets, repairs, and sets the marks again. A diode reads nothing and antenna repair inserts nothing else, so no buffer reaches a marked net that way. block/check.tcl accepts diodes, known by their LEF class, on marked nets, and block/isolation.tcl counts a diode as no reader where a netlist keeps it (ORFS's 6_final.v leaves diodes out).
     - ``make block`` completes with 1 antenna diode on ``sleep_far``, which block/check.tcl reports. Test block_recipe_antenna_repair_stops_on_sleep_far applies tests/faults/block_antenna_marks.patch to a copy and finds the flow stopped with ODB-0373 on ``sleep_far`` and no other net. Tests block_antenna_lifts_the_net_marks_for_the_repair_only, block_antenna_sets_the_marks_again_after_a_failed_repair, block_check_antenna_diode_on_a_kept_net, block_check_buffer_named_as_a_diode_on_a_kept_net and block_isolation_passes_antenna_diodes.
   * - G3
     - in the scale case, ORFS's floorplan ran repair_timing with sizeup and ``-match_cell_footprint`` on a block that missed its clock, before any stage applies DONT_USE_CELLS, and resized 12 instances, two sleeping S2 cells among them into S0. The demo's chain misses the 5 ns clock by 0.725 ns at the floorplan. There repair_timing resized 23 instances, and 18 of the chain's 36 gates left the floorplan in another configuration: 9 in S0, which never sleeps, and 9 S1 gates in S2 (2_1_floorplan.odb of a run up to the floorplan with the patch below).
     - major
     - block/dont_use.tcl, sourced as PRE_FLOORPLAN_TCL, applies DONT_USE_CELLS before the floorplan's repair_timing, and stops the flow when the list leaves out a pg cell of the block.
     - ``make block``: the floorplan's repair_timing resizes nothing, and block/repair.tcl finds every pg instance as written. Test block_recipe_floorplan_without_dont_use_changes_configurations applies tests/faults/block_floorplan_dont_use.patch to a copy, where the flow completes and block/repair.tcl names a gate of the chain in another configuration. Tests block_dont_use_applies_the_list_at_floorplan, block_dont_use_refuses_a_pg_master_left_out and block_dont_use_refuses_an_unset_list.

The planted faults
==================

The patch tests/faults/s1_with_bypass.patch adds site B to pg_nand2_1_s1, so its two mcons tie VVDD to the widened VPWR rail. The sign-off run lists it as a fault that lvs must catch. We applied it to a copy of the sources, ran ``make all``, copied the built LEF over the committed one and ran ``signoff run signoff/vuvia.toml --only drc,lef,abutment,lvs``. The report was this.

.. code-block:: text

   PASS  lef          9 of 9 items passed, 2 s
   FAIL  lvs          5 of 6 items passed, 2 s
           fail pg_nand2_1_s1: 10 nets in the layout, 11 in the schematic; in the layout, port VPWR also has 2 pfet_01v8 source/drain, 1 pfet_01v8_hvt source/drain; unmatched nets of the schematic: vvdd (2 pfet_01v8 source/drain, 1 pfet_01v8_hvt source/drain)
   PASS  drc          3 of 3 items passed, 6 s
   PASS  abutment     1 of 1 items passed, 8 s
   SIGNOFF FAIL vuvia (not signed off): 3 passed; failed: lvs

With the committed LEF in place of the built one, lef passed as well. So drc, lef and abutment pass on the copy and only lvs fails, as the plan asks of this fault.

The patch tests/faults/aoi21_swapped_inputs.patch swaps A1 and B1 on every gate of pg_aoi21_1 and changes the function to match, so the description check still accepts the cell and its ports keep the order A1 A2 B1. The built layouts then differ from the clean ones only where the A1 and B1 labels sit. The sign-off run lists it as a fault that lvs must catch in pg_aoi21_1_s1. We applied it to a copy of the sources, ran ``make mag lef``, copied the built LEF of pg_aoi21_1 over the committed one and ran ``signoff run signoff/vuvia.toml --only drc,lef,abutment,lvs``. The report was this.

.. code-block:: text

   PASS  lef          39 of 39 items passed, 3 s
   FAIL  lvs          23 of 26 items passed, 4 s
           fail pg_aoi21_1_s0: devices wired differently in the layout: nfet_01v8 on vgnd a1 y, pfet_01v8 on net@(0.48,1.52) b1 vpwr, pfet_01v8 on y a1 net@(0.48,1.52), nfet_01v8 on y b1 net@(0.94,0.255); devices wired differently in the schematic: XMP1 on n1 a1 vpwr, XMP3 on y b1 n1, XMN1 on y a1 n2, XMN3 on y b1 vgnd
           fail pg_aoi21_1_s1: devices wired differently in the layout: nfet_01v8 on vgnd a1 y, pfet_01v8 on net@(0.48,1.52) b1 net@(0.94,1.52), pfet_01v8 on y a1 net@(0.48,1.52), nfet_01v8 on y b1 net@(0.94,0.255); devices wired differently in the schematic: XMP1 on n1 a1 vvdd, XMP3 on y b1 n1, XMN1 on y a1 n2, XMN3 on y b1 vgnd
           fail pg_aoi21_1_s2: devices wired differently in the layout: nfet_01v8 on vgnd a1 y, pfet_01v8 on net@(0.48,1.52) b1 net@(0.94,1.52), pfet_01v8 on y a1 net@(0.48,1.52), nfet_01v8 on y b1 net@(0.94,0.255); devices wired differently in the schematic: XMP1 on n1 a1 vvdd, XMP3 on y b1 n1, XMN1 on y a1 n2, XMN3 on y b1 vgnd
   PASS  drc          13 of 13 items passed, 8 s
   PASS  abutment     1 of 1 items passed, 14 s
   SIGNOFF FAIL vuvia (not signed off): 3 passed; failed: lvs; not run: lock, pex, original, routed, logic, liberty, arcs, spec, rebuilt, goals, faults

LVS fails in all three configurations, on the four devices whose gates the patch swapped. Unlike the bypass fault, this one moves pins, so with the committed LEF in place lef fails as well, because its A1 and B1 pins no longer lie on their own nets.

.. code-block:: text

   FAIL  lef          36 of 39 items passed, 2 s
           fail pg_aoi21_1_s0/pins: PIN A1 is off its net's li1 at (1.395, 1.2); PIN B1 is off its net's li1 at (1.935, 1.2)
           fail pg_aoi21_1_s1/pins: PIN A1 is off its net's li1 at (1.395, 1.2); PIN B1 is off its net's li1 at (1.935, 1.2)
           fail pg_aoi21_1_s2/pins: PIN A1 is off its net's li1 at (1.395, 1.2); PIN B1 is off its net's li1 at (1.935, 1.2)

So once the copy's LEF is rebuilt, drc, lef and abutment pass on it and only lvs fails, as the plan asks of this fault. The sign-off run's faults check builds its copy with ``make mag`` and runs lvs on it alone, so the pass of the other checks rests on this run.

Probes of C1 to C3
==================

The three benches run on the extracted cells at tt with ``signoff sim signoff/vuvia.toml NAME --corner tt``. Adding ``--schematic`` runs them on the CDL instead, where the sleeping levels differ because the schematic carries no diffusion areas. The numbers below are from the extracted cells with headers of W 0.86.

C1. Each sleeping driver feeds input A of an S0 cell whose B is high, with SLEEP high and gmin 1e-15. The receiver draws 0.116 pA with A at 0 V and 558 pA with A at 1.8 V.

=======  =================  ===================  =================  ===================
state    S1 driver's Y (V)  receiver behind S1   S2 driver's Y (V)  receiver behind S2
=======  =================  ===================  =================  ===================
A=0 B=0  0.859              12.8 uA              1.139              3.75 uA
A=0 B=1  0.581              0.296 uA             0.616              0.618 uA
A=1 B=0  0.576              0.262 uA             0.610              0.545 uA
A=1 B=1  0.000              0.116 pA             0.000              0.116 pA
=======  =================  ===================  =================  ===================

The worst receiver draws 22,900 times its own leakage at a rail. Through the kit's sky130_fd_sc_hd__lpflow_inputiso0p_1, clamped by the same SLEEP, the receiver behind that S1 driver (state A=0 B=0) draws 0.116 pA again, and the isolation cell draws 3.8 pA from the always-on supply. So the case holds, and isolation removes the current.

C2. The cells sleep in each input state with VPWR and VPB on separate sources. At gmin 1e-15 the mean over input states is 139.5 pA for S0 at VPWR. For S1 it is 2.4 fA at VPWR and 0.69 pA at VPWR and VPB together, so VPB carries over 99 % of a sleeping S1 cell's current. The ratio to S0 is 1.7e-5 at VPWR alone and 0.0049 for the sum (S2: 3.1e-5 and 0.0050). At ngspice's default gmin of 1e-12 the ratios of the sum are 0.023 (S1) and 0.024 (S2), so gmin still moves the sum about fivefold (R9). The case holds. The specification's rows (at most 1.0) pass under either count.

C3. From VVDD and Y discharged, with A and B low and SLEEP falling over the middle slew, wake-up runs from SLEEP at 50 % to Y at 90 % of VDD.

====  =======================  =======================  =====================
cell  0.0005 pF                0.009128 pF (middle)     0.1666 pF (largest)
====  =======================  =======================  =====================
S1    0.181 ns                 0.406 ns                 4.51 ns
S2    0.127 ns                 0.265 ns                 2.78 ns
====  =======================  =======================  =====================

At the largest load wake-up is 11.1 (S1) and 10.5 (S2) times as long as at the middle load, so the case holds. The plan's hand check, (C(VVDD) + C(Y) + C(load)) x 0.9 VDD / I_on, with I_on the one header's 115 uA, comes out 1.9 to 3.0 times below the simulation, outside the factor of 2 that R7 asks. The logic pull-ups in series with the header cut the current to 80 uA (S1), and the current falls further as Y rises. With the series stack's mean current over the swing of Y in place of I_on, the estimate lands within 1.01 to 1.32 of the simulation at all three loads for both cells. The wake-up bench takes that form of the check. It runs every state where Y is 1 and ramps SLEEP over slew / 0.6, as the characterisation does, where this probe took A and B low and slew / 0.8. A and B low is pg_nand2_1's fastest such state. Its slowest, A high and B low, where Y also charges the node between the nMOS devices, takes 0.491 ns at the middle load and 5.53 ns at the largest for S1 at tt.

The patch tests/faults/kit_minimum_spacing.patch moves the met1 widening of site B in pg_nand2_1_s1 0.03 um east, so that it stands 0.14 um from the met1 over the VPWR source column, the kit's met1.2, where the relaxed table asks for 0.17 um (m1.2). The sign-off run lists it as a fault that ``make audit`` must catch. We applied it to a clone of commit fcb3005, ran ``make mag``, ``signoff run signoff/vuvia.toml --only drc`` and ``make audit``. Kit DRC passed and the audit failed on that one spacing, marked on both sides of the gap.

.. code-block:: text

   PASS  drc          13 of 13 items passed, 11 s
   audit/rules.tcl: pg_nand2_1_s1 breaks m1.2 at (0.605, 2.960, 0.635, 3.150) um: Metal1 spacing < 0.17um (met1.2)
   audit/rules.tcl: pg_nand2_1_s1 breaks m1.2 at (0.775, 2.960, 0.805, 3.150) um: Metal1 spacing < 0.17um (met1.2)
   audit/rules.tcl: 2 violations of 18 rows on 13 layouts

The patch tests/faults/single_cut.patch draws one of the two bypass mcons of pg_nand2_1_s0 (site B), so VVDD still reaches the VPWR rail. The sign-off run lists it as a fault that ``make audit`` must catch. On a second clone of fcb3005 with the patch, ``make mag``, ``signoff run signoff/vuvia.toml --only lvs`` and ``make audit`` gave this. LVS passed and the cut audit found the one unlisted single cut.

.. code-block:: text

   PASS  lvs          26 of 26 items passed, 5 s
   audit/rules.tcl: 0 violations of 18 rows on 13 layouts
   audit/cuts.tcl: pg_nand2_1_s0 has one mcon cut from li1 to met1 at (0.460, 2.625) um, net VPWR, that the list does not name
   audit/cuts.tcl: 31 single-cut nodes on 13 layouts, 1 not listed, 0 stale rows
