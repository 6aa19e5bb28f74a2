# Painting in microns on the 5 nm grid.

namespace eval shape {}

proc shape::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc shape::snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc shape::paint {layer x1 y1 x2 y2} {
    magic::box [um $x1] [um $y1] [um $x2] [um $y2]
    magic::paint $layer
}

proc shape::erase {layer x1 y1 x2 y2} {
    magic::box [um $x1] [um $y1] [um $x2] [um $y2]
    magic::erase $layer
}

# A box given as {x1 y1 x2 y2}.
proc shape::fill {layer rectangle} {
    shape::paint $layer {*}$rectangle
}
