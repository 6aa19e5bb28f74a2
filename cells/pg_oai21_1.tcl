cell pg_oai21_1 {
    function {!((A1|A2)&B1)}
    inputs   {A1 A2 B1}
    twin     sky130_fd_sc_hd__o21ai_1
    pmos {
        MP1 {d n1 g A1 s VVDD w 1.0}
        MP2 {d Y  g A2 s n1   w 1.0}
        MP3 {d Y  g B1 s VVDD w 0.7}
    }
    nmos {
        MN1 {d n2 g A1 s VGND w 0.65}
        MN2 {d n2 g A2 s VGND w 0.65}
        MN3 {d Y  g B1 s n2   w 0.65}
    }
    rows {
        pmos {Y B1 VVDD A1 n1 A2 Y}
        nmos {Y B1 n2 A1 VGND A2 n2}
    }
    pitches {0.60 0.65 0.53}
}
