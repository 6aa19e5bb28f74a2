=====================================
vuvia-header: design of the cells
=====================================

The library's first cell is pg_nand2_1, a two-input NAND with its own power switch. We draw it in three configurations that share one footprint and differ only in contact cuts. This page describes the cell as it is built now, what departs from the plan ("vuvia-header: architecture") and why, and which run made each figure.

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

Each of these came from a sign-off run of the first build and is entered in doc/design_review.rst.

Nwell. The plan raised the nwell to 4.27 um inside the cell, set back 0.20 um from each side edge. Two of our cells side by side then leave a notch 0.40 um wide in the merged nwell, which breaks nwell.2a (1.27 um), and the notch corner comes 0.115 um from the header pdiff. A raise that reaches the side edges would bring the nwell within 0.34 um of the ndiff of a hd cell in the upper row. So the nwell ends at hd's 4.135 um everywhere, and the header pdiff ends at 3.93 um, which makes the headers W 0.86 instead of 1.0.

Implants at the side edges. Magic derives NSDM, PSDM and HVTP from the devices, so on its own they stop short of the side edges, where hd's reach them. We give the cell mask hints to hd's extents (NSDM to 1.015 um, PSDM from 1.395 to 4.085 um, HVTP from 2.72 to 4.19 um). The NSDM over our ndiff rises to 1.03 um, and it may not reach the side edge there, since a tap cell's NSDM starts at 1.395 um. So the ndiff stays 0.315 um from the side edges, where its NSDM ends 0.19 um from the edge and two of our cells leave nsdm.1's 0.38 um between them. At the plan's 0.48 pitch that needs 5 sites for pg_nand2_1, so cells whose gate contacts all go outward take a pitch of 0.46. Cells with an inner gate contact keep 0.48 (R3).

Poly past a licon. Magic's full rules ask for 0.08 um of poly past a licon on two opposite sides (licon.8a), which the table of relaxed rules did not list. We added the row, at 0.10 um.

Sleep
=====

While SLEEP is high, VVDD decays and Y holds no logic value, so the Verilog model gives Y as x in every configuration. A cell that stays powered during sleep and reads Y needs an isolation cell between them, such as the kit's lpflow_inputiso cells. This holds for an S0 cell on the same SLEEP net too, since S0 is never switched off.

We count a cell's leakage as the current it draws from VPWR and VPB together. In a block the tap cells tie VPB to VPWR, and a sleeping S1 or S2 cell draws almost all of its current through the n-well (C2 in doc/design_review.rst). The leakage bench of the specification's rows, the Liberty files and the datasheets take that sum. The specification describes its rows' figure as VPWR leakage, and the sum meets their bound with room to spare, so the bench will print the sum under the rows' names and say so.

Waking takes time that the views must show. After SLEEP falls, the header charges VVDD and Y, which at the largest load of the grid takes about ten times as long as at the middle load (C3). The Liberty files will carry an arc from SLEEP to Y over the slew and load grid, the Verilog models a path delay from SLEEP, and the datasheets the wake-up at the largest load.
