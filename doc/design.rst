=====================================
vuvia-header: design of the cells
=====================================

The library's first release is four functions with their own power switch: pg_nand2_1, pg_nor2_1, pg_aoi21_1 and pg_oai21_1. We draw each in three configurations that share one footprint and differ only in contact cuts. Beside them stands pg_sleeptie_1, which holds the SLEEP pins of an always-on group low (see "The sleep-tie cell" below). This page describes the cells as they are built now, with pg_nand2_1 as the worked example and the other three in "The first-release functions", what departs from the plan ("vuvia-header: architecture") and why, and which run made each figure.

The cell
========

pg_nand2_1 computes Y = !(A & B) while SLEEP is low. Its logic is a hd-like NAND2 with SVT pull-ups (pfet_01v8, W 1.0) and an nfet_01v8 stack (W 0.65), the sizes of sky130_fd_sc_hd__nand2_1. The pull-ups take their supply from VVDD, an internal net. Two pfet_01v8_hvt headers of W 0.86 sit in the upper row and share one source column on VPWR. Their gates are both on SLEEP.

=======  =========  ==============================================
pin      direction  meaning
=======  =========  ==============================================
A, B     input      logic inputs, on li1 in the gate-contact band
SLEEP    input      both header gates, on li1 above the headers
VGND     ground     the met1 rails at the bottom and top edges
VNB      ground     the p substrate
VPB      power      the n-well under both pMOS rows
VPWR     power      the met1 rail in the middle of the cell
Y        output     on li1, undefined while SLEEP is high
=======  =========  ==============================================

The three configurations set VVDD by cuts alone.

=============  ================================  ====================================
configuration  cuts                              VVDD
=============  ================================  ====================================
S0             bypass pair B                     tied to VPWR, both headers unused
S1             drain licons D1                   switched through header 1
S2             drain licons D1 and D2            switched through both headers
=============  ================================  ====================================

In S0 the header drains carry no cut and float, so SLEEP loads the same two gates in every configuration. The schematics in cdl/ are written directly from this table, never taken from the layout.

Footprint
=========

The cell is 4 sites wide, 1.84 by 5.44 um, so its area is 10.01 um2 against 3.754 um2 for sky130_fd_sc_hd__nand2_1 (1.38 by 2.72 um), 2.67 times as much. The area is the figure pg_nand2_1_s0.area_um2 (and the same for s1 and s2) of ``signoff run signoff/vuvia.toml``. Most of the extra area is the header row, which a single-height hd cell does not have.

The vertical stack
==================

The table gives each layer as drawn in pg_nand2_1_s1, read by ``$PYTHON_EXE doc/stack.py build/gds/pg_nand2_1_s1.gds pg_nand2_1_s1`` from the GDS that ``make gds`` writes with Magic.

===============================  ===========  =========
item                             y from (um)  y to (um)
===============================  ===========  =========
VGND rail, met1                  -0.240       0.240
logic poly                       0.105        2.670
logic nMOS, ndiff                0.255        0.905
gate licons in the band          1.115        1.285
nwell                            1.305        4.135
logic pMOS, pdiff                1.520        2.520
VPWR rail, met1 (with widening)  2.480        3.150
header poly with the SLEEP bar   2.920        4.540
headers, pdiff                   3.070        3.930
SLEEP licons                     4.310        4.480
VGND rail, met1 (top)            5.200        5.680
===============================  ===========  =========

From the bottom edge to the nwell top the stack is 0.105 + 0.15 + 0.65 + 0.615 + 1.0 + 0.15 + 0.25 + 0.15 + 0.86 + 0.205 = 4.135 um. The last term is the nwell around the header pdiff, 0.005 more than our difftap.8. The logic poly ends 0.25 below the header poly, our poly.2, because at this width the two rows of gates share x.

Across the cell
===============

Columns sit at a contacted pitch of 0.46 um, 0.17 for the licon, 0.07 to each gate and 0.15 of gate. The diffusion rows are centred, so the ndiff ends 0.315 um from each side edge (see "Implants at the side edges" below). Every contacted diffusion column carries two licons, each its own 0.17 um tile, 0.19 um apart, packed from the bottom of the column. The shared node of the nMOS stack carries none.

The band between ndiff and pdiff holds one row of poly licons. Y runs down from the pMOS drain column through the middle of the band and along the nMOS row to its drain column. So the contacts of A and B both go outward, each as far as li.3 from the Y wire needs, and each gate has one licon. The SLEEP bar above the headers has two.

The VVDD columns of the logic pMOS line up with the header drains, so VVDD is two straight li1 lines joined by an li1 bar above the header source column. The VPWR rail carries no mcon of its own. It is widened to 0.67 um at the header source column, which reaches it through two stacked mcons, and at site B over the D1 column, whose two mcons exist in S0 only.

Departures from the plan
========================

Each of these came from a sign-off run of the first build and is entered in "vuvia-header: design review table".

Nwell. The plan raised the nwell to 4.27 um inside the cell, set back 0.20 um from each side edge. Two of our cells side by side then leave a notch 0.40 um wide in the merged nwell, which breaks nwell.2a (1.27 um), and the notch corner comes 0.115 um from the header pdiff. A raise that reaches the side edges would bring the nwell within 0.34 um of the ndiff of a hd cell in the upper row. So the nwell ends at hd's 4.135 um everywhere, and the header pdiff ends at 3.93 um, which makes the headers W 0.86 instead of 1.0.

Implants at the side edges. Magic derives NSDM, PSDM and HVTP from the devices, so on its own they stop short of the side edges, where hd's reach them. We give the cell mask hints to hd's extents (NSDM to 1.015 um, PSDM from 1.395 to 4.085 um, HVTP from 2.72 to 4.19 um). The NSDM over our ndiff rises to 1.03 um, and it may not reach the side edge there, since a tap cell's NSDM starts at 1.395 um. So the ndiff stays 0.315 um from the side edges, where its NSDM ends 0.19 um from the edge and two of our cells leave nsdm.1's 0.38 um between them. At the plan's 0.48 pitch that needs 5 sites for pg_nand2_1, so cells whose gate contacts all go outward take a pitch of 0.46. Cells with an inner gate contact keep 0.48 (R3).

Poly past a licon. Magic's full rules ask for 0.08 um of poly past a licon on two opposite sides (licon.8a), which the table of relaxed rules did not list. We added the row, at 0.10 um.

The first-release functions
===========================

pg_nor2_1, pg_aoi21_1 and pg_oai21_1 join pg_nand2_1 with the devices of their hd twins, read from the kit's SPICE netlists, and SVT pull-ups (pfet_01v8) in place of the twins' pfet_01v8_hvt. The header block, the frame and the three configurations are those of pg_nand2_1, and the schematics in cdl/ follow the same pattern.

==========  ===============================  ===================================================================
cell        Y while SLEEP is low             devices (W in um)
==========  ===============================  ===================================================================
pg_nor2_1   !(A | B)                         pull-ups A and B in series, 1.0; pull-downs in parallel, 0.65
pg_aoi21_1  !((A1 & A2) | B1)                A1 and A2 in parallel then B1, 1.0; A1 and A2 in series beside B1, 0.65
pg_oai21_1  !((A1 | A2) & B1)                A1 and A2 in series beside B1, 1.0 and B1 at 0.7; A1 and A2 in parallel then B1, 0.65
==========  ===============================  ===================================================================

Each description in cells/ gives the devices and the order of the diffusion columns in both rows. Before anything is drawn, assembly/describe.tcl checks that the gates come in the same order in both rows and that, for every input state, the pull-ups join VVDD to Y exactly where the function is 1 and the pull-downs join Y to VGND exactly where it is 0. A copy of pg_aoi21_1's description with the series and parallel groups of its pMOS exchanged is refused (test describe_refuses_swapped_networks).

Footprints
----------

Each function takes the fewest sites that its devices and our relaxed rules allow. The areas are the figures CELL.area_um2 of ``signoff run signoff/vuvia.toml``.

==========  =====  ===========  ========================  ==================  =====
cell        sites  area (um2)   hd twin                   twin's area (um2)   ratio
==========  =====  ===========  ========================  ==================  =====
pg_nand2_1  4      10.010       sky130_fd_sc_hd__nand2_1  3.754               2.67
pg_nor2_1   4      10.010       sky130_fd_sc_hd__nor2_1   3.754               2.67
pg_aoi21_1  6      15.014       sky130_fd_sc_hd__a21oi_1  5.005               3.00
pg_oai21_1  6      15.014       sky130_fd_sc_hd__o21ai_1  5.005               3.00
==========  =====  ===========  ========================  ==================  =====

pg_nor2_1 fits pg_nand2_1's 4 sites at a pitch of 0.46, since both its gate contacts go outward. The three-input cells have a middle gate whose contact sits between two gate lines and keeps poly.2 (0.25) from both (R3). Its 0.29 um pad then needs 0.94 um between the neighbouring gates' centres. The outer pitches are at least 0.46, so the three pitches sum to at least 1.40 um, and with the licons' diffusion at both ends (0.29) and 0.315 um of edge on each side (R15) the cell is at least 2.32 um wide, 0.02 more than 5 sites. So both take 6 sites, 2.76 um.

Within 6 sites the descriptions give their own pitches. We swept sets of three pitches from 0.46 to 0.75 um with ``tclsh doc/pitches.tcl cells/CELL.tcl``, which lists the sets in which every gate contact fits with room for the router. Of those we took the one with the most second licons, then the most nMOS landings raised to two mcons, then the least sum of pitches. For pg_aoi21_1, 227 sets fit, and we took 0.48, 0.50 and 0.53, where its A2 contact gets two licons (0.50, 0.48 and 0.53 does as well). For pg_oai21_1 only 4 sets fit, none with a second licon, and we took the narrowest, 0.60, 0.65 and 0.53.

Wiring
------

assembly/wire.tcl plans the wiring of each net from the rows before it draws. A net in both rows runs in li1 through the band as a trunk: straight up where both rows hold it in one column (Y of pg_oai21_1), or along the top of the nMOS row or the bottom of the pMOS row over columns without licons (Y of pg_nand2_1 and of pg_nor2_1). Where no such path is free, the net crosses in met1. A net with two contacted columns in one row, split by another net's column, is bridged in met1 over that row.

==========  ==========================================================================================================
cell        wiring besides the rails and VVDD
==========  ==========================================================================================================
pg_nand2_1  Y down from its pMOS column and along the top of the nMOS row
pg_nor2_1   Y up from its nMOS column and along the bottom of the pMOS row
pg_aoi21_1  n1 bridged in met1 over the pMOS row, past the VVDD column; Y in met1 from its nMOS column to its pMOS column
pg_oai21_1  Y straight up column 0 and bridged in met1 over the pMOS row; n2 bridged in met1 over the nMOS row, past VGND
==========  ==========================================================================================================

pg_aoi21_1's Y met1 climbs along the right side edge, not over its pMOS column. Over the column it covered B1's gate contact, and the first demo block with the cell stopped in global routing with no access point on B1 (R23). Every gate contact now leaves room for a router's mcon anywhere on its li1, with the kit's m1.2 to the cell's met1. The same rule keeps pg_aoi21_1's Y nMOS column from rising into the band for a second mcon.

An nMOS landing that cannot rise takes its second mcon beside or above the first instead. assembly/wire.tcl tries each place on the 5 nm grid within 0.6 um, nearest first, and takes the first where an li1 bar from the column and met1 widened from the landing keep our li.3 and m1.2 from everything else, leave no notch, and keep the kit's m1.2 from a router's mcon on any gate contact. pg_aoi21_1's Y takes its second mcon 0.21 um left of the first, over A1's gate and the uncontacted n2 column. pg_oai21_1's right n2 column takes it above and to the right, towards the side edge. The cut audit found both places (see "The audits"). Gate contacts also keep 0.37 um from the side edges, since Magic's NPC around them must keep npc.2 from hd's NPC at the edge (R24). Where the contacts do not fit with the rows centred, the rows move sideways until they do, but all four cells sit centred now.

The pMOS VVDD column of each cell lines up with a header drain, so the header moves sideways too. In pg_aoi21_1 and pg_oai21_1 the one VVDD column stands under the first drain, and the second drain's li1 ends at the VVDD bar above the headers.

In pg_nor2_1's nMOS row (VGND A Y B VGND) three contacted columns stand 0.46 um apart. li1 that surrounds a licon on both sides is 0.33 um wide and would leave 0.13 um between neighbours (R18). So close columns take li1 around one licon each and stagger. A VGND column runs down into the rail and widens at its upper licon, and Y, whose li1 rises into the band, widens at its lower one. Widenings then stand 0.21 um apart across and 0.23 um diagonally.

pg_oai21_1's B1 pull-up is 0.7 um wide beside 1.0 um ones. The wider diffusion ends poly.7 (0.27 um) past A1's gate and keeps poly.4 from B1's gate, and the column between them takes the narrower width. pcells/fet.tcl draws every finger with gencell and refuses a step that would break either rule.

Single cuts
-----------

audit/cuts.tcl passes a node that one cut joins only where audit/single_cuts.tcl gives the reason. These are the ones we draw, the same in S0, S1 and S2.

=====================  =====================================  =================================================================================================================================
cell                   node                                   why one cut
=====================  =====================================  =================================================================================================================================
pg_nand2_1, pg_nor2_1  gate contacts of A and B               the band holds one row of licons, and along it a second licon comes within npc.2 of the side edge or li.3 of Y's trunk
pg_aoi21_1             gate contacts of A1 and B1             A1 sits between the gate lines of A2 and B1, and B1 between A1's contact and the access room beside Y's met1 lane; A2's contact has two
pg_oai21_1             gate contacts of B1, A1 and A2         B1 between Y's trunk and A1's contact, A1 between the gate lines of B1 and A2, A2 between A1's contact and npc.2 of the side edge
pg_oai21_1             n2's left nMOS column to met1          li.3 from the Y and VGND columns and the gate contacts and m1.2 from the VGND rail leave it 0.52 by 0.445 um, where two mcons stand at most 0.208 um apart, under ct.2
=====================  =====================================  =================================================================================================================================

Figures at tt
-------------

The tables set each function beside its hd twin at the middle point of the twin's grid at tt, as the table of pg_nand2_1 below does. Each was printed by ``tclsh doc/figures.tcl CELL`` from the Liberty files that ``make lib`` wrote and from the kit's tt Liberty. d is the mean of rise and fall over the inputs, and leakage is VPWR plus VPB, the mean over the input states.

=============  ======  ===========  ===========  ===================  ===============
cell           d (ps)  d over S0    d over twin  leakage awake (pW)   asleep (pW)
=============  ======  ===========  ===========  ===================  ===============
pg_nor2_1_s0   113.3   1.00         0.94         181                  181
pg_nor2_1_s1   148.5   1.31         1.23         181                  1.41
pg_nor2_1_s2   130.8   1.15         1.08         181                  1.41
nor2_1         120.7                             1.97
pg_aoi21_1_s0  131.1   1.00         0.91         240                  240
pg_aoi21_1_s1  173.0   1.32         1.20         240                  1.40
pg_aoi21_1_s2  152.0   1.16         1.05         240                  1.40
a21oi_1        144.2                             1.65
pg_oai21_1_s0  134.5   1.00         0.98         186                  186
pg_oai21_1_s1  177.5   1.32         1.29         186                  1.58
pg_oai21_1_s2  155.6   1.16         1.13         186                  1.58
o21ai_1        137.4                             1.05
=============  ======  ===========  ===========  ===================  ===============

As with pg_nand2_1, S1 and S2 slow the rising edge through the header and leave the falling edge within 1.1 ps of S0's. S0 is up to 9 % faster than its twin, because its pull-ups are SVT, and leaks 92 to 177 times as much awake. Asleep, S1 and S2 draw 0.58 to 0.85 % of S0's leakage. The specification's rows bind that share. ``signoff sim signoff/vuvia.toml leakage --corner tt`` gives 0.00776 (S1) and 0.00778 (S2) for pg_nor2_1, 0.00581 and 0.00582 for pg_aoi21_1 and 0.00849 and 0.00850 for pg_oai21_1, against a bound of 1.0. The deck benches/leakage.sp is written by benches/leakage.tcl from the descriptions, and test leakage_bench_deck_is_generated keeps the two in step.

Sleep
=====

While SLEEP is high, VVDD decays and Y holds no logic value, so the Verilog model gives Y as x in every configuration. A cell that stays powered during sleep and reads Y needs an isolation cell between them, such as the kit's lpflow_inputiso cells. This holds for an S0 cell on the same SLEEP net too, since S0 is never switched off.

We count a cell's leakage as the current it draws from VPWR and VPB together. In a block the tap cells tie VPB to VPWR, and a sleeping S1 or S2 cell draws almost all of its current through the n-well (C2 in "vuvia-header: design review table"). The leakage bench of the specification's rows and the Liberty files take that sum, as the specification's rows describe it.

Waking takes time that the views show. After SLEEP falls, the header charges VVDD and Y, which at the largest load of the grid takes about ten times as long as at the middle load (C3). The Liberty files carry an arc from SLEEP to Y over the slew and load grid, and the Verilog models a path delay from SLEEP. The datasheets in doc/datasheets/ give the wake-up at the middle and the largest load ("The benches").

The benches
===========

Three benches give the numbers that a designer picks a cell by. Each is an ngspice deck in benches/, written by a Tcl generator of the same name from the cell descriptions and the twin's grid in the kit's Liberty, and a test keeps each committed deck equal to a fresh generation. ``make benches`` runs every deck at tt and ss with ``signoff sim`` on the extracted cells, the hd twins among them, and collects what it prints into build/benches/CORNER/BENCH.txt. No row of the specification binds these figures. Our tests judge them, the datasheets in doc/datasheets/ print them, and the tables below were printed by ``tclsh doc/bench_tables.tcl pg_nand2_1 pg_nor2_1 pg_aoi21_1 pg_oai21_1`` from the run of ``make benches`` that made the committed datasheets.

Beside the twin
---------------

benches/hd_comparison.sp simulates every configuration and its hd twin in one run, at the twin's middle slew and load. It gives d as the mean of rise and fall over the inputs, each edge in its slowest side state, as the Liberty files take it. Leakage is VPWR plus VPB, the mean over the input states, with S1 and S2 asleep and S0 and the twin awake. Energy is the internal energy of a transition, the mean over the inputs and both edges. benches/ratios.tcl then prints each cell's ratio to its twin.

=============  =====  =====  ==========  ==========  =========  =========
cell           d tt   d ss   leakage tt  leakage ss  energy tt  energy ss
=============  =====  =====  ==========  ==========  =========  =========
pg_nand2_1_s0  0.871  0.857  174         284         0.952      0.959
pg_nand2_1_s1  1.22   1.18   0.858       1.36        0.999      1.01
pg_nand2_1_s2  1.04   1.01   0.859       1.50        0.980      0.987
pg_nor2_1_s0   0.837  0.798  122         220         1.01       1.03
pg_nor2_1_s1   1.10   1.05   0.946       1.67        1.05       1.06
pg_nor2_1_s2   0.966  0.923  0.949       2.10        1.03       1.05
pg_aoi21_1_s0  0.873  0.830  160         237         1.16       1.17
pg_aoi21_1_s1  1.15   1.09   0.928       1.58        1.19       1.20
pg_aoi21_1_s2  1.01   0.960  0.930       1.88        1.17       1.19
pg_oai21_1_s0  0.904  0.862  104         204         1.26       1.28
pg_oai21_1_s1  1.19   1.13   0.883       1.51        1.28       1.30
pg_oai21_1_s2  1.05   0.994  0.884       1.74        1.27       1.29
=============  =====  =====  ==========  ==========  =========  =========

S0 is 10 to 20 % faster than its twin and leaks 104 to 284 times as much awake, because its pull-ups are SVT. S1 is 5 to 22 % slower than the twin, and S2 lies within 8 % of it. Asleep, S1 and S2 draw 0.86 to 0.95 times the awake twin's leakage at tt and 1.36 to 2.10 times at ss. pg_aoi21_1 and pg_oai21_1 take 16 to 30 % more energy a transition than their twins, and pg_nand2_1 and pg_nor2_1 stay within 7 %. We have not yet split that energy by node.

The "Figures at tt" table takes the twin from the kit's Liberty, which is what a user's tools read. The bench simulates the extracted twin with our models and options instead, and the two differ. For sky130_fd_sc_hd__nand2_1 the kit's Liberty gives d as 118.0 ps at tt, where the bench gives 128.4 ps, and leakage as 2268 pW at ss, where the bench gives 3.12 pA, or 4.99 pW at 1.6 V. The bench's ratios are the like-for-like comparison. We have not traced where the kit's ss leakage comes from.

Tests compare the bench with our Liberty files at tt. d, rise and fall of every pg cell stand within 0.5 ps of the middle entries, the bound of test char_step_halved, and leakage and the energy of pg_nand2_1_s0 within 0.5 % of the Liberty's. The run gave 0.24 ps and 0.01 %.

The paper's figures
-------------------

The source paper reports 52 % less leakage, 17 % more delay and 8 % more area for its power-gated library than for its library without power gating ("A power-gated via-configurable logic block for structured ASICs", Section V). Our S0 plays the part of the cell without power gating, so we set S1 and S2 against it, as the mean over the four functions.

======================  =================  ===============  ==============
                        leakage saved (%)  delay added (%)  area added (%)
======================  =================  ===============  ==============
S1 at tt, library mean  99.3               33.7             0
S1 at ss, library mean  99.3               33.1             0
S2 at tt, library mean  99.3               16.5             0
S2 at ss, library mean  99.2               16.2             0
the paper               52                 17               8
======================  =================  ===============  ==============

The paper's figures are means over whole blocks after synthesis, where only some cells are power-gated and leakage counts awake and asleep. Ours are one cell's, and the leakage saved is that of a sleeping cell, so the two compare and never bind. S1 and S2 add no area, because they share S0's footprint.

Wake-up
-------

benches/wake.sp wakes every S1 and S2 cell from its worst start. VVDD and Y begin discharged, SLEEP falls with the twin's middle slew, and the inputs sit in each state where Y is 1. The time runs from SLEEP at 50 % to Y at 90 % of VDD, at the twin's middle and largest load, and the peak VPWR current comes with it. ``tclsh benches/wake.tcl --post`` keeps the slowest state of each cell. The deck also gives the hand estimate of R7, (C(VVDD) + C(Y) + C(load)) x 0.9 VDD / I, where C(VVDD) + C(Y) is the charge that takes both nodes to 90 % of VDD with SLEEP high, and I is the mean current of the headers in series with the pull-up stack over the swing of Y, from a DC sweep of Y.

=============  ==============  ==============  ===============  ===============  ============  ============  ================  ================
cell           middle tt (ps)  middle ss (ps)  largest tt (ps)  largest ss (ps)  peak tt (uA)  peak ss (uA)  over estimate tt  over estimate ss
=============  ==============  ==============  ===============  ===============  ============  ============  ================  ================
pg_nand2_1_s1  491             863             5527             14168            96.5          59.2          1.06              1.09
pg_nand2_1_s2  352             617             3852             9747             148           93.1          1.06              1.10
pg_nor2_1_s1   533             941             4133             11098            80.4          47.0          1.00              1.04
pg_nor2_1_s2   419             738             3256             8664             108           63.0          0.964             1.01
pg_aoi21_1_s1  594             1025            3678             10006            88.9          54.3          0.969             1.00
pg_aoi21_1_s2  464             799             2895             7807             128           76.5          0.929             0.972
pg_oai21_1_s1  619             1059            3984             10635            92.0          56.0          0.971             1.01
pg_oai21_1_s2  486             828             3137             8300             132           80.1          0.935             0.979
=============  ==============  ==============  ===============  ===============  ============  ============  ================  ================

The estimate lies within 0.93 to 1.10 of the simulation at the middle load and within 0.99 to 1.01 at the largest, and a test holds it between 0.85 and 1.2. At the largest load the wake-up takes 6 to 16 times as long as at the middle one. The slowest state is not the one with every pull-up on. For pg_nand2_1 it is A high and B low, where Y also charges the node between the nMOS devices. The Liberty's arc from SLEEP to Y runs from the same start to Y at 50 %, and the bench's time is 1.75 to 1.88 times the arc's middle entry, near the 0.9 over 0.5 of a charge at constant current. A test holds that ratio above 1 and at most 2.2.

Sleep
-----

benches/sleep.sp follows Y of every S1 and S2 cell in every input state. A transient takes the awake cell through SLEEP rising with the middle slew and a sleep window of 10 ms. An operating point with SLEEP high gives the settled sleep state, and a second transient wakes the cell from it at the middle load. benches/sleep_judge.tcl reads the figures and fails where Y passes a rail while asleep by more than 0.1 V, or where Y takes longer to show the function after SLEEP falls than the wake-up bench's time at the middle load.

=============  ==================  ==================  ==============  ==============  ============  ============
cell           above VPWR tt (mV)  above VPWR ss (mV)  settled tt (V)  settled ss (V)  wake tt (ps)  wake ss (ps)
=============  ==================  ==================  ==============  ==============  ============  ============
pg_nand2_1_s1  42.3                29.6                0.642           1.58            377           in band
pg_nand2_1_s2  60.5                42.6                0.793           1.58            270           in band
pg_nor2_1_s1   42.4                30.4                0.432           1.38            447           212
pg_nor2_1_s2   59.8                43.1                0.491           1.52            344           in band
pg_aoi21_1_s1  39.6                28.6                0.510           1.54            472           279
pg_aoi21_1_s2  56.4                40.9                0.537           1.56            365           in band
pg_oai21_1_s1  49.6                34.8                0.585           1.57            484           625
pg_oai21_1_s2  69.4                48.9                0.670           1.58            375           162
=============  ==================  ==================  ==============  ==============  ============  ============

Y does pass VPWR. SLEEP's rising edge couples into the floating VVDD, and Y follows through the pull-ups that are on, by 40 to 69 mV at tt (R20). The peak comes at the end of SLEEP's ramp and drains away slowly. For pg_nand2_1_s1 with A and B low, Y has fallen 5.3 mV from its 42 mV peak after 5 ms, and the deck stops if Y has not fallen 1 mV below its peak by the second half of the window. In a probe deck, not kept, the p+ drains of pg_nand2_1's Y passed 4.4 fA into the n-well at tt and 5.5 pA at ss when 0.1 V above it, of the order of a sleeping cell's own leakage (about 8 fA and 2.3 pA for pg_nand2_1_s1 with A and B low). The charge above the rail is about 1 fC. The judge therefore bounds Y at 0.1 V past either rail. The bench holds the inputs while the cell sleeps, and the bound covers only held inputs. Inputs that switch while the cell sleeps couple more charge into the floating VVDD and Y and lift both further above VPWR. Judged strictly, every cell fails above VPWR at both corners, and a low Y of pg_nand2_1 and pg_nor2_1 dips up to 0.2 mV below VGND as SLEEP rises. Test sleep_judge_strict_rails keeps that reading and is listed in tests/misses. Y settles at 0.43 to 0.79 V at tt and at 1.38 to 1.58 V at ss. At ss the settled Y of four cells already sits within 10 % of VDD of its value in every state, so the table gives no wake time for them. Everywhere else Y shows the function within 0.84 of the wake-up bench's time.

The audits
==========

Kit DRC passes a spacing at the kit's minimum, and LVS passes a node that has lost one of its two cuts. Two audits of our own catch both, and ``make audit`` runs them on every cell in every configuration before the sign-off run. Each writes a short report, which ``make views`` copies into doc/reports/.

The relaxed table
-----------------

audit/rules.tcl derives a DRC style from the kit's sky130A.tech at each run and checks every cell with it in Magic. Each row of rules/relaxed.tcl names the kit rules it changes, since the tech file names them its own way (ct.2 is mcon.2, difftap.3 is diff/tap.3). Most rows raise the kit's statements of those rules, where they hold the kit's value, to ours, so poly.2's 0.21 um becomes 0.25 um. The spacings and enclosures of cuts (licon.2, licon.5a, licon.8, ct.2, m1.4, via.2 and via.4a) are stated again on the cut layers that Magic writes into the GDS, because a contact area always yields the kit's spacing between its own cuts (R5). Test audit_layers_vuvia_cuts_are_magic_gds_cuts shows that those layers are Magic's GDS cuts box for box. The kit's statements of poly.7 and diff/tap.8 leave out pfet_01v8_hvt, the device of our headers, so the audit adds it (R29). Corners count by their distance (R28). A row that maps to no kit rule, and a kit rule that the tech file lacks, stop the audit.

The 18 rows find no violation in the 13 cells (doc/reports/audit_rules.txt). The tests draw each row at our value, 5 nm under it and at the kit's value, and the audit passes the first and fails the other two with that row alone.

The cut count
-------------

audit/cuts.tcl has Magic write each cell's CIF with the same cut layers. For licon, mcon and via it finds each pair of touching conductor pieces and counts the cuts between them, with diffusion split at every gate. A pair joined by one cut fails the audit unless audit/single_cuts.tcl names it with its reason ("The first-release functions", "Single cuts"). The count runs on the hd twins too, and there it is only reported. The table gives the S1 cells. S0 has one licon pair fewer and one mcon pair more than S1 (the bypass and no D1), and S2 one licon pair more.

==========  ======================  =====================  ========================  ======================
cell        licon pairs, one cut    mcon pairs, one cut    hd twin                   twin's licon pairs, one cut
==========  ======================  =====================  ========================  ======================
pg_nand2_1  10, 2                   3, 0                   sky130_fd_sc_hd__nand2_1  7, 2
pg_nor2_1   10, 2                   3, 0                   sky130_fd_sc_hd__nor2_1   7, 2
pg_aoi21_1  13, 2                   7, 0                   sky130_fd_sc_hd__a21oi_1  10, 7
pg_oai21_1  13, 3                   7, 1                   sky130_fd_sc_hd__o21ai_1  10, 7
==========  ======================  =====================  ========================  ======================

The twins' two mcon pairs each have more than one cut. Our single cuts are the gate contacts that the one-cut band between the rows holds, and pg_oai21_1's left n2 landing. hd's a21oi_1 and o21ai_1 join 7 of their 10 licon pairs with one cut, where every contacted diffusion column of ours takes two. pg_sleeptie_1 has no single cut.

The first run of the cut audit found one mcon on pg_aoi21_1's Y landing and on pg_oai21_1's right n2 landing, where a probe drew a second one clean. assembly/wire.tcl now searches for the place of a second mcon ("Wiring"), and both landings have two.

Characterisation
================

The harness in char/ writes one ngspice deck for each cell and corner, around the netlist that ``signoff extract`` writes, runs it on one thread in its own folder under build/char, and turns its records into Liberty. ``make -j lib`` runs the 26 decks of the twelve gates and the tie side by side.

Each deck sweeps the grid of the cell's hd twin inside one ``.control`` section: hd's seven slews and the twin's seven loads at that corner, which for sky130_fd_sc_hd__nand2_1 are 0.01 to 1.5 ns and 0.0005 to 0.1666 pF at tt, and 0.01 to 5 ns and 0.0005 to 0.3197 pF at ss. Inputs are straight ramps whose 20 to 80 % time is the slew. Delays are taken at 50 %, slews from 20 to 80 %, as in hd. One transient gives both edges of a point: the input rises, the output settles, the input falls. For each input we take the side states in which the output follows it, simulate each at the middle point, and sweep the grid for the slowest one. NAND2 has one such state per input. The wake-up arc is swept the same way over the input states that make Y rise.

The largest time step is 1 % of the input ramp plus 20 kOhm times the load. Halving it moves the middle delays of pg_nand2_1_s1 by less than 0.5 ps (test char_step_halved). Each edge gets 0.6 ns, two ramps and 150 kOhm times the load to settle, and the harness refuses a point whose output is then more than 2 % of VDD from its rail. The first ``make lib`` of the new functions had 0.3 ns, and the harness refused pg_oai21_1_s1 at ss, whose output rises through the header and two pull-ups in series: at the least slew and load it stood at 1.471 V after its rise, 8 % short of VPWR.

Where an input toggles and the output stays, the input's rise and its fall each get a transient of their own, from the operating point of the state before the edge. pg_aoi21_1's B1 with A1 and A2 high leaves n1 floating. From rest n1 stands high and dumps its charge when B1 falls, while in one transient the fall found n1 where the rise had left it, at 0 V. In the first sign-off run of the new functions, the two edges' energies summed to -0.019 fJ at the least slew and load, against 2.23 fJ from signoff's arcs check, which starts every edge from rest, and the check failed (R22 in "vuvia-header: design review table"). SLEEP keeps one transient for both edges, because its fall from rest would be a wake-up.

The figures come from the same transients and from operating points.

=====================  ==========================================================================
figure                 measurement
=====================  ==========================================================================
delay, slew            50 % to 50 %, and 20 to 80 % of the output
pin capacitance        charge delivered by the input's source over each edge, over VDD, at the middle point
output energy          charge from VPWR and VPB over the edge times VDD, less the leakage of the states before and after it, less C x VDD^2 of the load where the output rises
input pin energy       the same, for an input that toggles in a state where the output stays
SLEEP pin energy       the same, for SLEEP rising and falling 2 ns later with the cell awake before it and all inputs low
leakage                VPWR plus VPB from an operating point, for every input state with SLEEP low and high
wake-up                SLEEP falling from VVDD and Y at 0 V (an ``.ic`` in a circuit of its own, loaded last in the same deck), SLEEP at 50 % to Y at 50 %
=====================  ==========================================================================

The leakage subtracted from an energy comes from the operating points, because a transient's current at a single time point rings under the trapezoidal rule. A failed measure, an "out of interval", a warning, a number that is not one, or a deck that stops early ends the run with the cell, corner and point named, and no table entry is ever filled in by default.

Simulator options are set once, in the ``[spice]`` options of signoff/vuvia.toml, which the harness, the benches and signoff all read. gmin comes first and is 1e-18. The plan had 1e-15. With A and B low, a sleeping pg_nand2_1_s1 draws 16.9 fW at 1e-15 and 14.4 fW at 1e-18, 18 % apart, with VVDD at 0.86 and 0.64 V. These come from ``tclsh char/characterise.tcl pg_nand2_1_s1 tt RESULT -tasks leakage``, once with signoff/vuvia.toml and once with a copy of it at gmin 1e-15. At 1e-18 no sleeping state of S1 or S2 moves by more than 1.2 % when gmin drops a thousandfold (test char_gmin).

Loading the kit's combined library took 8 to 11 s in a deck of one operating point on this machine, almost all of it in the 2 MB of FET models. The harness therefore writes the library's section for the corner with only the three FET subcircuits our netlists use (pfet_01v8, pfet_01v8_hvt, nfet_01v8), each as the kit has it, and refuses a netlist that holds any other element than these and capacitors. Test point_pg_nand2_1_s1_reduced_models runs two decks with the kit's full library and with the reduced file and gets every printed digit of the 25 measures the same. A deck now takes the time of its transients. ``make bench-char``, which runs the tt decks of pg_nand2_1 one after another on one core, took 9.9 s for S0, 13.7 s for S1 and 16.0 s for S2, each with a peak of 43 MB. The same harness command at ss under ``taskset -c 1 /usr/bin/time`` took 9.2, 11.7 and 13.4 s. S1 and S2 take longer because of their wake-up sweep.

The Liberty files
=================

lib/vuvia__tt_025C_1v80.lib and lib/vuvia__ss_100C_1v60.lib hold each cell with ``switch_cell_type : fine_grain``, the pg_pins VPWR, VGND, VPB, VNB and the internal VVDD (``switch_function : "SLEEP"``, ``pg_function : "VPWR"``), ``switch_pin : true`` on SLEEP and ``power_down_function : "!VPWR + VGND + SLEEP"`` on Y. Every arc from a logic input carries ``when : "!SLEEP"``, and its tables are those of the slowest side state in which Y follows that input (for B1 of pg_aoi21_1, one of A1 and A2 low). S1 and S2 have an arc from SLEEP to Y with cell_rise and rise_transition, and its wake-up energy as the rise_power of Y related to SLEEP. S0 carries the same pg attributes so that a tool may swap configurations, but no SLEEP arc, because its Y does not depend on SLEEP. Leakage is given for every state of the inputs and SLEEP, eight for a two-input cell and sixteen for a three-input one, and cell_leakage_power is the mean of the awake ones.

The cells carry ``legal = "!SLEEP"`` in signoff/vuvia.toml, because Y holds no logic value while SLEEP is high (R8). signoff's logic and arcs checks then keep SLEEP low, so they do not simulate SLEEP's capacitance and energy, the wake-up arc or the sleeping leakage states. Our own tests compare each of these once with a second simulation or a hand calculation.

===================================  =========================================================
figure                               check
===================================  =========================================================
A and B delays, slews, energy        signoff arcs, at one grid point a corner
A and B capacitance, awake leakage   signoff arcs, within a factor of 1.35
d at the middle point                test point_pg_nand2_1_s1_delays (a deck written directly)
wake-up delay and slew               test point_pg_nand2_1_s1_wake
SLEEP capacitance and energy         tests point_pg_nand2_1_s1_sleep_pin and energy_sleep_pin_second_simulation
wake-up energy                       tests energy_wake_by_hand and energy_wake_second_simulation
sleeping leakage                     tests leakage_sleep_by_hand_with_gidl_* (R19)
virtual area                         tests in tests/test_virtual.tcl
load and slew axes                   test char_load_axis_is_twins (R10)
===================================  =========================================================

The table gives pg_nand2_1 beside sky130_fd_sc_hd__nand2_1 at the middle point of the twin's grid at each corner (tt: 0.1225 ns and 9.13 fF, ss: 0.2236 ns and 12.6 fF). d is the mean of rise and fall over both inputs, rise and fall are each the mean over both inputs, and leakage is the mean over the input states. It was printed by ``tclsh doc/figures.tcl pg_nand2_1`` from the Liberty files that ``make lib`` wrote and from the kit's Liberty of each corner.

.. list-table:: pg_nand2_1 at tt_025C_1v80, middle slew and load of the twin's grid
   :header-rows: 1

   * - cell
     - area (um2)
     - d (ps)
     - rise (ps)
     - fall (ps)
     - A / B (fF)
     - SLEEP (fF)
     - leakage awake (pW)
     - asleep (pW)
   * - pg_nand2_1_s0
     - 10.010
     - 111.8
     - 116.8
     - 106.9
     - 2.56 / 2.47
     - 2.12
     - 252
     - 252
   * - pg_nand2_1_s1
     - 10.010
     - 156.4
     - 204.6
     - 108.3
     - 2.56 / 2.47
     - 2.13
     - 252
     - 1.24
   * - pg_nand2_1_s2
     - 10.010
     - 133.1
     - 158.5
     - 107.7
     - 2.56 / 2.47
     - 2.14
     - 252
     - 1.24
   * - sky130_fd_sc_hd__nand2_1
     - 3.754
     - 118.0
     - 131.7
     - 104.3
     - 2.31 / 2.32
     -
     - 2.12
     -

.. list-table:: pg_nand2_1 at ss_100C_1v60, middle slew and load of the twin's grid
   :header-rows: 1

   * - cell
     - area (um2)
     - d (ps)
     - rise (ps)
     - fall (ps)
     - A / B (fF)
     - SLEEP (fF)
     - leakage awake (pW)
     - asleep (pW)
   * - pg_nand2_1_s0
     - 10.010
     - 215.3
     - 205.8
     - 224.8
     - 2.52 / 2.43
     - 2.09
     - 1415
     - 1415
   * - pg_nand2_1_s1
     - 10.010
     - 297.5
     - 367.7
     - 227.2
     - 2.52 / 2.43
     - 2.10
     - 1414
     - 6.77
   * - pg_nand2_1_s2
     - 10.010
     - 254.5
     - 282.8
     - 226.2
     - 2.52 / 2.43
     - 2.11
     - 1414
     - 7.50
   * - sky130_fd_sc_hd__nand2_1
     - 3.754
     - 272.6
     - 265.9
     - 279.3
     - 2.32 / 2.33
     -
     - 2268
     -

At tt, S1 adds 40 % to d and S2 19 %, almost all of it on the rising edge, which goes through the header. The falling edges of the three configurations lie within 2 ps of each other. S0 is 5 % faster than hd's nand2_1, because its pull-ups are SVT. The same SVT pull-ups make S0 leak 119 times as much as hd's nand2_1 at tt, where hd's hvt pull-ups leak almost nothing. Asleep, S1 and S2 draw 1.24 pW, 0.49 % of S0's, and nearly all of that is the gate-induced drain leakage of the pull-ups with A and B high, which the headers do not cut (R19 in "vuvia-header: design review table"). At ss, at 100 C, the kit's Liberty gives hd's nand2_1 more leakage than S0, but in one simulation on the same models S0 leaks 284 times as much (see "Beside the twin").

The specification's rows bind the sleep leakage of S1 and S2 over that of S0, each the mean over input states with SLEEP high. ``signoff sim signoff/vuvia.toml leakage --corner tt`` gives 0.00492 for S1 and 0.00493 for S2, against a bound of 1.0.

The synthesis Liberty
=====================

lib/synth/vuvia__tt_025C_1v80_virtual.lib is the tt file with each cell's area replaced by its virtual area A x d0 / dn, after "A power-gated via-configurable logic block for structured ASICs" (Section IV, equation 1), so that a synthesis tool that minimises area under timing puts the slower configurations off the critical path. It is written by char/virtual.tcl and never given to signoff.

=============  =========  ==========  ===================
cell           A (um2)    d (ns)      virtual area (um2)
=============  =========  ==========  ===================
pg_nand2_1_s0  10.0096    0.111839    10.0096
pg_nand2_1_s1  10.0096    0.156438    7.15597
pg_nand2_1_s2  10.0096    0.133114    8.40983
=============  =========  ==========  ===================

The same function applied to the paper's NAND2X1 (Table I: 13.317 um2, delays 0.137, 0.200 and 0.167 ns) gives 13.317, 9.122 and 10.925 um2, against the printed 13.317, 9.167 and 10.968. The differences, 0.045 and 0.043 um2, come from the rounding of the printed delays, so test virtual_paper_table_one asserts our arithmetic and prints them.

The sleep-tie cell
==================

A group of pg cells that must never sleep still has SLEEP pins. They must not be tied to a rail directly, because a glitch or a discharge on the rail then reaches the gate oxide with no channel in between, which is why cell libraries have tie cells. pg_sleeptie_1 drives them instead. Its nfet_01v8 (W 0.65) holds LO at VGND, and its gate, the internal net HOLD, is held at VPWR by a pfet_01v8_hvt (W 0.86) whose gate is LO. So LO reaches VGND through a channel and no gate in the cell sees a rail.

=======  =========  ==============================================================
pin      direction  meaning
=======  =========  ==============================================================
VGND     ground     the met1 rails at the bottom and top edges
VPWR     power      the met1 rail in the middle of the cell
LO       output     on li1, 0 whenever VPWR is up
=======  =========  ==============================================================

The cell carries its own taps, so its wells are VPWR and VGND and it has no VPB or VNB pin, as hd's tap cells have none. It sits on the pgdbl site, 4 sites wide and 10.01 um2 like pg_nand2_1, and has the LEF class CORE TIELOW. Its description in cells/pg_sleeptie_1.tcl gives the two devices. The layout is drawn by assembly/tie.tcl with the PCells the gates use and pcells/tap.tcl.

==================  ==============================================================================
row                 holds
==================  ==============================================================================
logic nMOS          the nfet, LO on its left column and VGND on its right
band                the HOLD gate contact, two licons
logic pMOS          an ntap with two licons under the pfet's source column
header              the pfet where a gate has its headers, HOLD on its left and VPWR on its right
SLEEP band          the LO gate contact, two licons, where a gate has SLEEP
top                 a ptap with two licons under the top VGND rail
==================  ==============================================================================

LO climbs the left side in li1 from the nfet drain to the pfet's gate contact. HOLD runs down the pfet's drain column to the nfet's gate contact. The ntap and the pfet source share one li1 column and the two stacked mcons on the widened VPWR rail. The ntap needs NSDM where a gate has its logic pMOS, so NSDM runs from 1.41 to 2.53 um to the side edges, as hd's tap cell has it, and PSDM starts at 2.53 um. Its lower edge keeps nsdm.1's 0.38 um from the NSDM that Magic grows over the nfet, which reaches 1.03 um. The first build, with NSDM from 1.395 um, failed signoff's drc there, and the licon.14 and licon.9 rules moved the ptap up to keep 0.235 um from the LO gate licons.

Characterisation
----------------

char/tie.tcl runs one deck for each corner around the netlist that ``signoff extract`` writes, with the same reduced models and options as the gates. Its figures are printed in build/char/CORNER/pg_sleeptie_1.tcl by ``make lib``.

===================================  ===========  ===========
figure                               tt           ss
===================================  ===========  ===========
LO to VGND, 1 uA into LO (kOhm)      1.40         2.29
power-up load, LO to VPWR (pF)       2.047        1.921
LO peak during power-up (V)          1.06         1.03
LO under 10 % of VDD after (ns)      830          889
===================================  ===========  ===========

Both FETs are on with no voltage across them, so the models give the cell no leakage. The operating point's current into VPWR lies within ten times gmin times VDD (3.2e-8 nW at tt), and the Liberty gives 0. The n-well's junction to the substrate is not in the extracted netlist, so this leaves out the only real leakage path of the cell.

In the power-up, VPWR rises from 0 to VDD in 1 us, and LO carries the largest load that the kit gives its own tie cell, sky130_fd_sc_hd__conb_1, as a capacitor to VPWR. That is the worst sense for this circuit, because SLEEP pins are header gates over the VPWR well and pull LO up while VPWR rises. LO follows VPWR at first, until the pfet turns on and the nfet pulls LO back, 70 ns before VPWR reaches 90 % at tt and 11 ns before at ss. The Liberty gives this load as LO's max_capacitance.

Datasheet line: pg_sleeptie_1 drives the SLEEP pins of pg cells, up to 2.047 pF of them at tt (about 960 SLEEP pins of pg_nand2_1 at 2.13 fF each, before wiring), and holds them at VGND through 1.40 kOhm once VPWR is up.

The Verilog model is ``assign LO = 1'b0;`` with VGND and VPWR under USE_POWER_PINS, and the synthesis Liberty keeps the cell's physical area, because it has no configuration.

The demo block
==============

The demo block shows the cells placed and routed in a real block beside sky130_fd_sc_hd cells. block/demo.v is written by block/demo.tcl. It has eight lanes, and each lane holds six gates of one function: S0, S1 and S2 in a sleeping group and again in an always-on group. The four functions take two lanes each, so all twelve gates appear four times. Three stages of hd flip-flops feed them, and their outputs are captured in hd flip-flops and folded through hd XOR gates into one output flip-flop a lane. The port ``sleep`` drives the sleeping group's SLEEP pins through a tree of nine hd buffers, and each sleeping gate reaches its capture flip-flop only through a sky130_fd_sc_hd__lpflow_inputiso0p_1 on the same tree. One pg_sleeptie_1 a lane holds the SLEEP pins of the always-on group low.

Two nets make the resizer work around the pg cells, as a real design does. The flip-flop broadcast_flop drives the last input of all 24 sleeping gates (net ``broadcast``). A pg_aoi21_1_s1 held awake by lane 0's tie drives the last input of all 24 always-on gates (net ``spread``), which also loads it past its max_capacitance of 0.0742 pF. block/constraint.sdc limits fanout to 16, so the resizer must buffer both nets whatever size it gives their drivers.

Two more cases hold the recipe to what a larger block does to it (G1 to G3 in "vuvia-header: design review table"). The first is a chain of 36 sleeping gates, S1 and S2 of all four functions in turn, from the flip-flop chain_launch through an isolation cell to chain_capture. Each gate reads the one before on the slower of two commutative inputs (B of pg_nand2_1, A of pg_nor2_1, A2 of pg_aoi21_1 and A1 of pg_oai21_1 by the tt Liberty), takes its other inputs from the stage flip-flops and sleeps on a lane's branch in turn. The chain misses the 5 ns clock by 0.725 ns already at the floorplan, before any wire is placed, so every stage's repair_timing works on it, and every net between its gates is marked. No move can mend it, because the gates are dont_use and their nets are marked, so the block ends with negative slack on purpose. The second case is the port ``sleep_far``, which drives the SLEEP pin of far_gate, a pg_nand2_1_s0, and nothing else. block/pins.tcl puts its pin on met4 at the middle of the top edge and the pins of far_gate's data at the middle of the bottom edge, so the marked net crosses the block. A gate on a net without a driver may carry 400 times its area in metal side wall on each layer, and the 0.258 um2 of a SLEEP pin allows about 64 um of met4. Global routing ran the net down met4, and antenna repair, which cannot hop a wire on met4 two layers up, needs a diode.

``make block`` runs OpenROAD-flow-scripts on the sky130hd platform from scratch in build/block/flow, with block/config.mk. Our site LEF, the built LEF, GDS and tt Liberty of every row cell are added to the platform's (ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_LIBS), and ADDITIONAL_SITES = pgdbl gives the pgdbl rows over the unithd rows. The kit's tap cells, fill cells and power grid are the platform's own, OR_SEED is 7 and NUM_CORES is what ``nproc`` gives. Yosys is skipped because the netlist is already mapped. The README's section "Using the cells in an ORFS design" gives the same recipe for a user's block.

Keeping the block as written
----------------------------

The resizer must stay free to buffer any net into a pg input and out of an awake pg output, yet some things must reach the routed block as written. After synthesis, block/keep.tcl marks dont_touch the sleep tree (its nets and hd buffers and inverters), the sleep ties and their nets, the isolation cells and the nets into them, and the Y net of every pg cell that can sleep. A cell can sleep unless it is S0 or pg_sleeptie_1 holds its SLEEP low, which keep.tcl decides as block/isolation.tcl does. Without the marks, global placement removed all nine sleep buffers. A sleeping output must not gain a buffer either, because an hd buffer is powered and would draw current from an undefined input (C1).

The pg gates themselves carry no mark. Our first recipe marked them and their Y nets, and a design that is not in this repository stopped in global placement with RSZ-3006, because the resizer could not buffer a net with a kept pg gate among its loads (R25 in "vuvia-header: design review table"). The same hazard is why the nets into isolation cells are marked, since the cells are kept.

S0, S1 and S2 share function and footprint, so the resizer treats them as sizes of one cell. block/config.mk puts every row cell into DONT_USE_CELLS, so the resizer never chooses one, and it cannot swap an instance for another configuration. It still buffers around them. ORFS applies the list from global placement on, but its floorplan already runs repair_timing with sizeup when a block misses its clock. Without block/dont_use.tcl, which applies the list before the floorplan, that repair_timing left 18 of the chain's 36 gates in other configurations, 9 of them in S0 (G3). The hook also stops the flow when the list leaves out a pg cell of the block. dont_use does not stop gate cloning, which copied a pg gate that drives a critical net in test block_cloning_copies_pg_gates_unless_skipped, so the block sets SKIP_GATE_CLONING (R27).

Pin swapping is off as well (SKIP_PIN_SWAP). A swap exchanges commutative inputs such as A and B of a nand2, which leaves the function and the configuration alone, but where one of the two nets is marked OpenROAD stops the flow with ODB-0372 or ODB-0373 instead of skipping the move (G1). With pin swaps on, the floorplan's repair_timing stopped on ``chain[20]``. OpenROAD has no switch for the swaps of one gate, and a dont_touch mark on the gates that read marked nets would forbid buffers before their other inputs (R25). On this block the switch costs nothing. A probe run with pin swaps on and those 35 gates marked dont_touch instead swapped no pin in any stage and ended at -1.162 ns of setup slack against the recipe's -1.110 ns.

Antenna repair joins diodes to nets, and OpenROAD stops with ODB-0373 where a diode would join a marked net (G2). block/antenna.tcl, which ORFS sources before global and before detailed routing, wraps repair_antennas so that it lifts the marks of all nets, repairs, and sets them again. A diode reads nothing, and antenna repair inserts nothing else, so no buffer can reach a marked net that way. block/check.tcl and block/isolation.tcl accept diodes on the marked nets and treat any other new load as before.

Around the power grid, block/pdn_before.tcl takes the pgdbl rows out and block/pdn_after.tcl puts them back (R21). pdngen lays each met1 followpin by the orientation of the row under it, so with the pgdbl rows present it put VDD on every second VGND line. It also skips dont_touch instances when it connects supplies, so the hooks lift the instance marks for that step.

Our Liberty files first carried no default_fanout_load. OpenSTA then counted every input of our cells as no fanout, so the demo's limit of 16 did not see the 24 pg inputs on ``broadcast`` (R26). They now give 1, as hd's do, and test char_liberty_inputs_count_toward_max_fanout finds a violation at 17 pg inputs and none at 16.

The block's checks
------------------

After the flow, ``make block`` runs the block's own checks and stops on any failure.

====================  ==========================================================================================
check                 what it asks of the block
====================  ==========================================================================================
block/check.tcl       every dont_touch cell and net of synthesis reaches the final database unchanged but for antenna diodes on the nets, and check_placement is clean
block/rows.tcl        every pg cell sits on a pgdbl row, on its site grid, with VGND rails at its bottom and top edges and VPWR across its middle
block/cells.tcl       block/demo.v and the final netlist use every row cell that signoff/vuvia.toml lists and no other cell of ours
block/isolation.tcl   no output of a switchable S1 or S2 cell reaches a powered cell's input except through an isolation cell of its own sleep domain (C1), so no buffer or inverter sits on a sleeping net
block/repair.tcl      every pg instance of block/demo.v keeps its master in the final netlist, so each pg master comes as often in both, and ``broadcast`` and ``spread`` each carry at least one buffer that the flow inserted
====================  ==========================================================================================

The tests in tests/test_block.tcl, tests/test_block_check.tcl and tests/test_block_repair.tcl give each check cases that must fail. block/rows.tcl, for example, fails a database in which one pg cell has moved one unithd row up, so that VPWR lies at its edges, and block/isolation.tcl fails a buffer between a sleeping output and its isolation cell. block/repair.tcl fails a final netlist with one pg instance more, one fewer, and two configurations exchanged, which leaves every count equal. block/isolation.tcl and block/repair.tcl read any flat mapped netlist, so a designer can run them on a block of their own. tests/test_block_recipe.tcl takes each of the three changes of G1 to G3 out of a copy of the project with a patch of tests/faults/, runs ``make block`` on the three copies at once, and asks each to fail as the scale case did.

The figures
-----------

The table gives the block from the ``make block`` that ``make check`` ran on this machine (8 cores, with no other flow running), printed by ``tclsh block/figures.tcl build/block/flow``. The run of .ci/run in a clean clone of commit 599d5b7 gave the same final DEF byte for byte.

=====================  ==============================================================
figure                 value
=====================  ==============================================================
die                    95.19 by 95.19 um
core                   92.46 by 89.76 um
utilisation            49.7 %, fill left out
pg gates               86, the chain's 36 among them: 4 of each S0 gate and a fifth pg_nand2_1_s0, far_gate, and 8 to 10 of each S1 and S2 gate
pg_sleeptie_1          8
hd flip-flops          83
hd logic               48 xor2_1
isolation cells        25
buffers and inverters  59 (9 in the sleep tree, 50 inserted by the flow)
antenna diodes         1, on ``sleep_far``
tap cells              105
fill cells             842
wire length            6036 um
setup slack            -1.110 ns, the chain's, by design
hold slack             0.426 ns
flow stages            synth 2.0 s, floorplan 4.0 s, place 6.2 s, cts 5.1 s, route 119.2 s, finish 8.2 s
flow wall time         176 s, as ``make block`` printed it
=====================  ==============================================================

block/repair.tcl on the same run printed that the flow inserted 50 buffers and inverters, 16 of them before pg inputs and 3 after pg outputs. ``broadcast`` carries 1 inserted buffer to its 24 loads and ``spread`` carries 2. The 50 are the flow's 20 port buffers, the 16 buffers and inverters of its clock tree and 14 that its resizer placed. The wall time holds ORFS's own start-up for each stage, which the stage times leave out. Detailed routing takes most of it. Its last 7 spacing violations, all at the pins of chain_30, a pg_oai21_1_s1, cleared in its 6th iteration. An earlier ``make block`` of the same netlist and recipe took 264 s, 187.9 s of it in routing, and ended with the same wire length and slack.

The slack is the flow's final figure at tt (6_report.json), where block/constraint.sdc gives a 5 ns clock, input and output delays of 20 % of the period and the fanout limit, and the flow times with our tt Liberty beside the platform's. Only the chain misses the clock. OpenSTA on the final database with its parasitics puts the next endpoint, the port ``far_y``, at 2.10 ns and the lanes' outputs at 2.88 ns. The same demo without the two new cases and with the recipe before G1 to G3 met timing with 2.907 ns of setup slack and 0.382 ns of hold slack, had no antenna diode, and took 170 s of flow wall time (``make block`` on commit cefe82f, on the same machine with no other flow running). signoff's routed check passes on the block: it uses every row cell as drawn, Magic's and KLayout's DRC find nothing, and its LVS matches 3604 devices (build/signoff/vuvia/routed/netgen.out of the sign-off run on the same block).

.. image:: images/block.png
   :alt: the routed demo block

doc/images/block.png is drawn by ``$PYTHON_EXE doc/picture.py build/block/6_final.gds doc/images/block.png 800 300`` with the platform's layer colours.
