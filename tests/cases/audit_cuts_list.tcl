namespace eval single_cuts {
    variable rows {
        audit_cuts_channel {licon diff li1 0.150 0.325}
        {the source of the case's transistor, listed}
        audit_cuts_two {mcon li1 met1 0.135 0.085}
        {a node that has two cuts, so the row is stale}
    }
}
