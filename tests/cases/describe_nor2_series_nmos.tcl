# pg_nor2_1 with its nMOS in series, A over B, so the pull-down is no
# longer the complement of the pull-up.
cell pg_nor2_1 {
    function {!(A|B)}
    inputs   {A B}
    twin     sky130_fd_sc_hd__nor2_1
    pmos {
        MP1 {d n1 g A s VVDD w 1.0}
        MP2 {d Y  g B s n1   w 1.0}
    }
    nmos {
        MN1 {d Y  g A s n2   w 0.65}
        MN2 {d n2 g B s VGND w 0.65}
    }
    rows {
        pmos {VVDD A n1 B Y}
        nmos {Y A n2 B VGND}
    }
}
