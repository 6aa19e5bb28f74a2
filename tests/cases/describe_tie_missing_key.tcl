tie pg_sleeptie_1 {
    output LO
    pmos {
        MP {d HOLD g LO s VPWR w 0.86}
    }
    nmos {
        MN {d LO g HOLD s VGND w 0.65}
    }
}
