# pg_aoi21_1 with the series and parallel groups of its pMOS exchanged:
# A1 and A2 in series, B1 alone from VVDD to Y.
cell pg_aoi21_1 {
    function {!((A1&A2)|B1)}
    inputs   {A1 A2 B1}
    twin     sky130_fd_sc_hd__a21oi_1
    pmos {
        MP1 {d n1 g A1 s VVDD w 1.0}
        MP2 {d Y  g A2 s n1   w 1.0}
        MP3 {d Y  g B1 s VVDD w 1.0}
    }
    nmos {
        MN1 {d Y  g A1 s n2   w 0.65}
        MN2 {d n2 g A2 s VGND w 0.65}
        MN3 {d Y  g B1 s VGND w 0.65}
    }
    rows {
        pmos {Y A2 n1 A1 VVDD B1 Y}
        nmos {VGND A2 n2 A1 Y B1 VGND}
    }
    pitches {0.48 0.50 0.53}
}
