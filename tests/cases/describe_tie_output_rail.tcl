tie pg_sleeptie_1 {
    output VGND
    twin   sky130_fd_sc_hd__conb_1
    pmos {
        MP {d HOLD g VGND s VPWR w 0.86}
    }
    nmos {
        MN {d VGND g HOLD s VGND w 0.65}
    }
}
