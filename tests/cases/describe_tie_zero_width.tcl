tie pg_sleeptie_1 {
    output LO
    twin   sky130_fd_sc_hd__conb_1
    pmos {
        MP {d HOLD g LO s VPWR w 0}
    }
    nmos {
        MN {d LO g HOLD s VGND w 0.65}
    }
}
