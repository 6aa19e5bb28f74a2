# pg_nand2_1 with a third pMOS, gated by A, from VVDD to VGND: with A low it
# shorts the virtual rail to ground while the pull-up and pull-down still
# match the function. MN3 lies beside MN1 so the gate order matches.
cell pg_nand2_1 {
    function {!(A&B)}
    inputs   {A B}
    twin     sky130_fd_sc_hd__nand2_1
    pmos {
        MP1 {d Y g A s VVDD w 1.0}
        MP2 {d Y g B s VVDD w 1.0}
        MP3 {d VVDD g A s VGND w 1.0}
    }
    nmos {
        MN1 {d Y  g A s n1   w 0.65}
        MN2 {d n1 g B s VGND w 0.65}
        MN3 {d Y  g A s n1   w 0.65}
    }
    rows {
        pmos {VVDD B Y A VVDD A VGND}
        nmos {VGND B n1 A Y A n1}
    }
}
