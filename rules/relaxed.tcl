# Relaxed rules of the vuvia library: the kit's periphery value and ours.
# Every spacing and enclosure the PCells and the assembly draw meets our value.
# A row may be added; no value is ever lowered below the kit's.

namespace eval relaxed {
    variable table {
        poly.2    {poly spacing}                0.21  0.25
        poly.4    {poly to diffusion}           0.075 0.10
        poly.7    {diffusion past a gate}       0.25  0.27
        poly.8    {poly past diffusion}         0.13  0.15
        licon.2   {licon spacing}               0.17  0.19
        licon.5a  {diffusion around licon}      0.04  0.06
        licon.8   {poly around licon}           0.05  0.06
        licon.8a  {poly past licon on two opposite sides} 0.08 0.10
        licon.11  {diffusion licon to gate}     0.055 0.07
        licon.14  {poly licon to diffusion}     0.19  0.21
        difftap.3 {diffusion spacing}           0.27  0.30
        difftap.8 {nwell around pdiff}          0.18  0.20
        li.3      {li1 spacing}                 0.17  0.20
        ct.2      {mcon spacing}                0.19  0.21
        m1.2      {met1 spacing}                0.14  0.17
        m1.4      {met1 around mcon}            0.03  0.06
        via.2     {via spacing}                 0.17  0.20
        via.4a    {met1 around via}             0.055 0.085
    }
}

proc relaxed::rules {} {
    variable table
    set names {}
    foreach {rule what kit ours} $table {
        lappend names $rule
    }
    return $names
}

proc relaxed::row {rule} {
    variable table
    foreach {name what kit ours} $table {
        if {$name eq $rule} {
            return [list $what $kit $ours]
        }
    }
    error "relaxed: no rule $rule in the table"
}

proc relaxed::value {rule} {
    return [lindex [relaxed::row $rule] 2]
}

proc relaxed::kit {rule} {
    return [lindex [relaxed::row $rule] 1]
}
