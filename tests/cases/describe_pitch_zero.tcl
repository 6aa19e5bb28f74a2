# pg_nor2_1 with a pitch of zero.
cell pg_nor2_1 {
    function {!(A|B)}
    inputs   {A B}
    twin     sky130_fd_sc_hd__nor2_1
    pmos {
        MP1 {d n1 g A s VVDD w 1.0}
        MP2 {d Y  g B s n1   w 1.0}
    }
    nmos {
        MN1 {d Y g A s VGND w 0.65}
        MN2 {d Y g B s VGND w 0.65}
    }
    rows {
        pmos {VVDD A n1 B Y}
        nmos {VGND A Y B VGND}
    }
    pitches {0.46 0}
}
