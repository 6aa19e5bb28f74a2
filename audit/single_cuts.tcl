# Single-cut nodes that audit/cuts.tcl passes, each with the reason that a
# second cut does not fit. A row names a cell, or a function for each of its
# configurations, and the node as the audit writes it: cut layer, layer below,
# layer above and the cut's centre in um. Distances are those of the layouts
# and of the relaxed table. R23 and R24 are rows of "vuvia-header: design
# review table": a router's mcon anywhere on a gate contact's li1 keeps the
# kit's m1.2 from the cell's met1 in the band, and poly licons keep 0.37 um
# from the side edges for Magic's NPC.

namespace eval single_cuts {
    variable rows {
        pg_nand2_1 {licon poly li1 0.470 1.200}
        {gate contact of B: the band between ndiff and pdiff is one cut high, and along it the cuts have 0.265 um, from 0.37 um off the side edge (R24) to li.3 from Y's trunk at 0.835 um, less than the 0.53 of two licons}
        pg_nand2_1 {licon poly li1 1.370 1.200}
        {gate contact of A: the band is one cut high, and along it the cuts have 0.265 um, from li.3 past Y's trunk at 1.005 um to 0.37 um off the side edge (R24), less than the 0.53 of two licons}
        pg_nor2_1 {licon poly li1 0.470 1.200}
        {gate contact of A: the band is one cut high, and along it the cuts have 0.265 um, from 0.37 um off the side edge (R24) to li.3 from Y's trunk at 0.835 um, less than the 0.53 of two licons}
        pg_nor2_1 {licon poly li1 1.370 1.200}
        {gate contact of B: the band is one cut high, and along it the cuts have 0.265 um, from li.3 past Y's trunk at 1.005 um to 0.37 um off the side edge (R24), less than the 0.53 of two licons}
        pg_aoi21_1 {licon poly li1 1.395 1.200}
        {inner gate A1: the band is one cut high, and its pad stands poly.2 from A2's two-cut pad and from B1's pad, which leaves the cuts 0.17 um, one licon}
        pg_aoi21_1 {licon poly li1 1.935 1.200}
        {gate contact of B1: the band is one cut high, and along it the cuts have 0.335 um, from poly.2 and licon.8 past A1's pad to where a router's mcon on the li1 keeps the kit's m1.2 from Y's met1 lane at 2.385 um (R23), less than the 0.53 of two licons}
        pg_oai21_1 {licon poly li1 0.940 1.200}
        {gate contact of B1: the band is one cut high, and along it the cuts have 0.25 um, from li.3 past Y's trunk at 0.575 um to poly.2 and licon.8 before A1's pad, less than the 0.53 of two licons}
        pg_oai21_1 {licon poly li1 1.480 1.200}
        {inner gate A1: the band is one cut high, and its pad stands poly.2 from B1's pad and from A2's pad, which leaves the cuts 0.17 um, one licon}
        pg_oai21_1 {licon poly li1 2.020 1.200}
        {gate contact of A2: the band is one cut high, and along it the cuts have 0.455 um, from poly.2 and licon.8 past A1's pad to 0.37 um off the side edge (R24), less than the 0.53 of two licons}
        pg_oai21_1 {mcon li1 met1 1.090 0.555}
        {n2's left nMOS column: its li1 keeps li.3 from the Y and VGND columns (0.855 to 1.375 um) and from the B1 and A1 pads (top 0.915 um), and its met1 keeps m1.2 from the VGND rail (cuts from 0.47 um), so two mcons there stand at most 0.208 um apart, under ct.2}
    }
}
